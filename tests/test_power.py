import math

import pytest

from jackdaw import power


def test_constant_power_over_a_window():
    assert power.positive_energy([0, 1, 2], [2, 2, 2], 0.5, 2) == pytest.approx(3)


def test_absorbed_energy_is_not_credited():
    assert power.positive_energy([0, 1, 1, 2], [1, 1, -1, -1], 0, 2) == pytest.approx(1)


def test_crossing_segment_counts_only_its_positive_part():
    assert power.positive_energy([0, 1], [1, -1], 0, 1) == pytest.approx(0.25)
    assert power.positive_energy([0, 1], [-1, 1], 0, 1) == pytest.approx(0.25)


def test_sine_gives_its_positive_half():
    times = [k / 10000 for k in range(10001)]
    assert power.positive_energy(times, [math.sin(2 * math.pi * t) for t in times], 0, 1) == pytest.approx(1 / math.pi, rel=1e-4)


def test_window_outside_the_run_fails():
    with pytest.raises(ValueError):
        power.positive_energy([0, 1], [1, 1], 0.5, 1.5)


def columns(currents):
    times = [0, power.WINDOW[0], power.WINDOW[1], power.WINDOW[1] + 1e-3]
    out = [times]
    for amps in currents:
        out += [[1.8] * 4, [amps] * 4]
    return out


def test_delivered_current_gives_positive_power_and_sign_matters():
    powers = power.average_powers(columns([-10e-9, -1e-9, 2e-9, -5e-9]))
    assert powers["vdda"] == pytest.approx(18e-9)
    assert powers["vref"] == pytest.approx(1.8e-9)
    assert powers["vcm"] == 0
    assert powers["vddd"] == pytest.approx(9e-9)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError):
        power.average_powers(columns([-1e-9, -1e-9]))
