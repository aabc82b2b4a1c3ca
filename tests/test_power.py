import math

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


def columns(sources, currents):
    """A run that holds each current steady over the whole window."""
    start, stop = power.WINDOW
    times = [0, start, stop, stop + 1e-3]
    out = [times]
    for volts, amps in zip(sources, currents):
        out += [[volts] * 4, [amps] * 4]
    return out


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
