import math
from pathlib import Path

import pytest

from jackdaw import power


def test_constant_value_over_a_window():
    assert power.positive_area([0, 1, 2], [2, 2, 2], 0.5, 2) == pytest.approx(3)


def test_negative_part_is_not_counted():
    assert power.positive_area([0, 1, 1, 2], [1, 1, -1, -1], 0, 2) == pytest.approx(1)


def test_crossing_segment_counts_only_its_positive_part():
    assert power.positive_area([0, 1], [1, -1], 0, 1) == pytest.approx(0.25)
    assert power.positive_area([0, 1], [-1, 1], 0, 1) == pytest.approx(0.25)


def test_sine_gives_its_positive_half():
    times = [k / 10000 for k in range(10001)]
    assert power.positive_area(times, [math.sin(2 * math.pi * t) for t in times], 0, 1) == pytest.approx(1 / math.pi, rel=1e-4)


def test_window_outside_the_run_fails():
    with pytest.raises(ValueError):
        power.positive_area([0, 1], [1, 1], 0.5, 1.5)


def columns(sources, currents, drive=(0.0, 0.0)):
    """A run that holds each current steady over the whole window."""
    start, stop = power.WINDOW
    times = [0, start, stop, stop + 1e-3]
    out = [times]
    for volts, amps in zip(sources, currents):
        out += [[volts] * 4, [amps] * 4]
    return out + [[amps] * 4 for amps in drive]


def test_energy_is_charge_times_source_voltage():
    powers = power.average_powers(columns([1.8, 1.8, 0.9, 1.8], [-10e-9, -1e-9, -3e-9, -5e-9]))
    assert powers["vdda"] == pytest.approx(18e-9)
    assert powers["vref"] == pytest.approx(1.8e-9)
    assert powers["vcm"] == pytest.approx(2.7e-9)
    assert powers["vddd"] == pytest.approx(9e-9)


def test_absorbed_charge_is_not_credited():
    # vref delivers 3 nA over the first half of the window and takes back 1 nA over the second
    start, stop = power.WINDOW
    middle = (start + stop) / 2
    times = [0, start, middle, middle, stop, stop + 1e-3]
    run = [times]
    for amps in ([-1e-9] * 6, [-3e-9, -3e-9, -3e-9, 1e-9, 1e-9, 1e-9], [0.0] * 6, [0.0] * 6):
        run += [[1.8] * 6, amps]
    run += [[0.0] * 6, [0.0] * 6]
    powers = power.average_powers(run)
    assert powers["vref"] == pytest.approx(1.8 * 1.5e-9)
    assert powers["vdda"] == pytest.approx(1.8e-9)


def test_moving_source_voltage_fails():
    # the node after a series resistor sags with the load, so it must not stand in for the source
    run = columns([1.8, 1.8, 0.9, 1.8], [-1e-9] * 4)
    run[3] = [1.8, 1.79, 1.78, 1.8]
    with pytest.raises(ValueError):
        power.average_powers(run)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError):
        power.average_powers(columns([1.8, 1.8], [-1e-9, -1e-9]))


def test_drive_share_is_each_rails_charge_times_its_source_voltage():
    powers = power.average_powers(columns([1.8, 1.8, 0.9, 1.8], [-10e-9, -5e-9, -3e-9, -1e-9], drive=(3e-9, 1e-9)))
    assert powers["drive"] == pytest.approx(1.8 * 3e-9 + 0.9 * 1e-9)
    swapped = power.average_powers(columns([1.8, 1.8, 0.9, 1.8], [-10e-9, -5e-9, -3e-9, -1e-9], drive=(1e-9, 3e-9)))
    assert swapped["drive"] == pytest.approx(1.8 * 1e-9 + 0.9 * 3e-9)


def test_drive_charge_returned_to_a_rail_is_netted():
    # 3 nA from vref over the first half of the window, 1 nA back over the second
    start, stop = power.WINDOW
    middle = (start + stop) / 2
    times = [0, start, middle, middle, stop, stop + 1e-3]
    run = [times]
    for volts in (1.8, 1.8, 0.9, 1.8):
        run += [[volts] * 6, [-1e-9] * 6]
    run += [[3e-9, 3e-9, 3e-9, -1e-9, -1e-9, -1e-9], [0.0] * 6]
    assert power.average_powers(run)["drive"] == pytest.approx(1.8 * 1e-9)


def test_net_area_keeps_the_sign():
    assert power.net_area([0, 1, 2], [1, 1, -3], 0, 2) == pytest.approx(0)
    assert power.net_area([0, 1], [-2, -2], 0, 1) == pytest.approx(-2)


def test_missing_drive_columns_fail():
    with pytest.raises(ValueError):
        power.average_powers(columns([1.8, 1.8, 0.9, 1.8], [-1e-9] * 4)[:-2])


def write_run(folder, pulse_period):
    """power.data with steady supplies and one extra nanoampere from vref over one clock period."""
    start, stop = pulse_period * power.PERIOD, (pulse_period + 1) * power.PERIOD
    steps = [(0, 0.0), (start, 0.0), (start, -1e-9), (stop, -1e-9), (stop, 0.0), (35 * power.PERIOD, 0.0)]
    rows = [[time, 1.8, -2e-9, 1.8, -1e-9 + extra, 0.9, 0.0, 1.8, -1e-9, 0.5e-9, 0.0] for time, extra in steps]
    (folder / "power.data").write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_cds_window_starts_one_period_later(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the extra charge lies in period 11, inside the base window and ahead of the cds window
    write_run(tmp_path, 11)
    power.main()
    base = printed(capsys)
    power.main("cds")
    cds = printed(capsys)
    assert base["power_vref_nw"] == pytest.approx(1.8 * (1 + 1 / 22), abs=1e-4)
    assert cds["power_vref_nw"] == pytest.approx(1.8)
    assert cds["power_drive_nw"] == pytest.approx(0.9)
    assert cds["power_nw"] == pytest.approx(1.8 * 2 + 1.8)


def test_unknown_mode_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, 11)
    with pytest.raises(ValueError):
        power.main("pol1")


def test_run_without_drive_columns_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "power.data").write_text((Path(__file__).parent / "cases" / "power_supplies_only.data").read_text())
    with pytest.raises(power.ngspice.SimulationError):
        power.main()
