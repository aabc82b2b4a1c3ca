"""Delivered supply power, read from the power deck's waveforms.

Each supply's energy is the charge that its bench source delivers times the source's own
voltage, not the voltage of the node after its series resistor. Charge that flows back into
a supply is not credited. The drive's share is the net charge that the range switch passes into
vdrv from VREF or VCM, times that source's voltage, and is part of the analog power. It is
netted, because the charge that the plates' steps push back through the range switch returns to
the decoupled rail and is drawn again from there.
"""

import os
import sys
from pathlib import Path

from . import ngspice

PERIOD = 1 / 1.1e3
WINDOW = (11 * PERIOD, 33 * PERIOD)
# a reset released in the clock's low phase starts every conversion one period later
WINDOWS = {"base": WINDOW, "cds": (12 * PERIOD, 34 * PERIOD)}
ANALOG = ("vdda", "vref", "vcm")
SUPPLIES = ANALOG + ("vddd",)
DRIVE = ("vref", "vcm")
COLUMNS = 2 * len(SUPPLIES) + len(DRIVE)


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


def net_area(times, values, start, stop):
    """Integral of value from start to stop, with value linear between samples."""
    return positive_area(times, values, start, stop) - positive_area(times, [-value for value in values], start, stop)


def source_voltage(volts):
    """The DC value of a bench source, which must not move during the run."""
    level = volts[0]
    if level <= 0 or any(abs(volt - level) > 1e-6 * level for volt in volts):
        raise ValueError(f"a supply source is not a positive DC level ({min(volts):.6g} to {max(volts):.6g} V)")
    return level


def average_powers(columns, window=WINDOW):
    """Average delivered power of each supply and of the drive, in watts.

    columns: time, then the source's own voltage and its current for each supply in SUPPLIES, then
    the current that the range switch passes into vdrv from each rail in DRIVE.
    """
    times, rest = columns[0], columns[1:]
    if len(rest) != COLUMNS:
        raise ValueError(f"{len(rest)} columns where {COLUMNS} were written")
    powers, levels = {}, {}
    for index, name in enumerate(SUPPLIES):
        volts, amps = rest[2 * index], rest[2 * index + 1]
        levels[name] = source_voltage(volts)
        # ngspice gives a source's current flowing into its positive terminal
        delivered = [-amp for amp in amps]
        charge = positive_area(times, delivered, *window)
        powers[name] = levels[name] * charge / (window[1] - window[0])
    drive = rest[2 * len(SUPPLIES):]
    powers["drive"] = sum(levels[name] * net_area(times, amps, *window) for name, amps in zip(DRIVE, drive)) / (window[1] - window[0])
    return powers


def main(mode="base"):
    if mode not in WINDOWS:
        raise ValueError(f"unknown mode {mode}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = ngspice.table(folder / "power.data", COLUMNS)
    powers = average_powers(columns, WINDOWS[mode])
    for name in SUPPLIES:
        print(f"power_{name}_nw = {powers[name] * 1e9:.4f}")
    print(f"power_drive_nw = {powers['drive'] * 1e9:.4f}")
    print(f"power_nw = {sum(powers[name] for name in ANALOG) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"power: {error}")
