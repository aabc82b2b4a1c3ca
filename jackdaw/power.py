"""Delivered supply power, read from the power deck's waveforms.

Each supply's energy is the charge that its bench source delivers times the source's own
voltage, not the voltage of the node after its series resistor. Charge that flows back into
a supply is not credited.
"""

import os
import sys
from pathlib import Path

from . import ngspice

PERIOD = 1 / 1.1e3
WINDOW = (11 * PERIOD, 33 * PERIOD)
ANALOG = ("vdda", "vref", "vcm")
SUPPLIES = ANALOG + ("vddd",)


def positive_area(times, values, start, stop):
    """Integral of max(0, value) from start to stop, with value linear between samples."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        slope = (values[index] - values[index - 1]) / span
        first = values[index - 1] + slope * (left - times[index - 1])
        last = values[index - 1] + slope * (right - times[index - 1])
        area += _positive_trapezoid(first, last, right - left)
    return area


def _positive_trapezoid(first, last, width):
    if first >= 0 and last >= 0:
        return 0.5 * (first + last) * width
    if first <= 0 and last <= 0:
        return 0.0
    high = max(first, last)
    return 0.5 * high * width * high / (abs(first) + abs(last))


def source_voltage(volts):
    """The DC value of a bench source, which must not move during the run."""
    level = volts[0]
    if level <= 0 or any(abs(volt - level) > 1e-6 * level for volt in volts):
        raise ValueError(f"a supply source is not a positive DC level ({min(volts):.6g} to {max(volts):.6g} V)")
    return level


def average_powers(columns, window=WINDOW):
    """Average delivered power of each supply, in watts.

    columns: time, then the source's own voltage and its current for each supply in SUPPLIES.
    """
    times, rest = columns[0], columns[1:]
    if len(rest) != 2 * len(SUPPLIES):
        raise ValueError(f"{len(rest)} columns where {2 * len(SUPPLIES)} were written")
    powers = {}
    for index, name in enumerate(SUPPLIES):
        volts, amps = rest[2 * index], rest[2 * index + 1]
        # ngspice gives a source's current flowing into its positive terminal
        delivered = [-amp for amp in amps]
        charge = positive_area(times, delivered, *window)
        powers[name] = source_voltage(volts) * charge / (window[1] - window[0])
    return powers


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = ngspice.table(folder / "power.data", 2 * len(SUPPLIES))
    powers = average_powers(columns)
    for name in SUPPLIES:
        print(f"power_{name}_nw = {powers[name] * 1e9:.4f}")
    print(f"power_nw = {sum(powers[name] for name in ANALOG) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"power: {error}")
