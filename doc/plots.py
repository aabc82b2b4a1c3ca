"""Datasheet curves, drawn from the runs that make datasheet-runs leaves in build/plots.

Run with python3 after make datasheet-runs: python3 doc/plots.py
or on the folder of a whole signoff run: python3 doc/plots.py build/signoff/jackdaw
"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jackdaw import codes, conversion, model, ngspice

RUNS = ROOT / "build/plots"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fbf", "ss_cold": "#2a9d4a", "ff_hot": "#c8382c"}
TEMPERATURES = (0, 27, 40, 50, 60, 70)
SIZE = (6.4, 4.0)
DPI = 100

# hold in the droop deck, from where each trace is taken as zero to its last measure
HOLD_START = 919.99e-6
HOLD_END = 100.92e-3
CONVERSION = 10e-3
TRACES = tuple(f"{copy}_{case}_{node}" for copy in ("t", "s", "plain") for case in ("lo", "hi") for node in ("x", "z"))
DROOP_LIMIT_LSB = 0.5


class MissingRun(RuntimeError):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# a signoff run keeps every bench under one spec folder, and make datasheet-runs one folder a bench
SIGNOFF_RUN = None


def bench_folder(bench):
    return SIGNOFF_RUN / "spec" / bench if SIGNOFF_RUN else RUNS / bench / "spec" / bench


def run_folder(bench, point):
    folder = bench_folder(bench) / point
    if not folder.is_dir():
        raise MissingRun(f"{shown(folder)} is missing: run make datasheet-runs")
    return folder


def read(path):
    if not path.is_file():
        raise MissingRun(f"{shown(path)} is missing")
    return path.read_text(errors="replace")


def logged(path, names):
    text = read(path)
    try:
        ngspice.check(text, str(shown(path)))
        return ngspice.values(text, names)
    except ngspice.SimulationError as error:
        raise MissingRun(f"{shown(path)}: {error}") from None


# run records

def conversion_codes(corner):
    names = [f"code_{pressure}mmhg" for pressure in codes.PRESSURES_MMHG]
    names += [f"model_code_{pressure}mmhg" for pressure in codes.PRESSURES_MMHG]
    found = logged(run_folder("conversion", corner) / "command.log", names)
    simulated = [int(found[f"code_{pressure}mmhg"]) for pressure in codes.PRESSURES_MMHG]
    predicted = [int(found[f"model_code_{pressure}mmhg"]) for pressure in codes.PRESSURES_MMHG]
    return simulated, predicted


def range_codes(mode, corner):
    """Transistor codes of a range's conversion bench, with the trim that its search chose."""
    pressures = conversion.MODES[mode].pressures
    names = ["trim"] + [f"code_{pressure}mmhg" for pressure in pressures]
    found = logged(run_folder(f"conversion_{mode}", corner) / "command.log", names)
    return int(found["trim"]), [int(found[f"code_{pressure}mmhg"]) for pressure in pressures]


def cds_codes(corner):
    """The pol = 0 and pol = 1 transistor codes of the CDS bench at the five pressures."""
    pressures = conversion.MODES["cds"].pressures
    names = [f"code_pol{polarity}_{pressure}mmhg" for polarity in (0, 1) for pressure in pressures]
    found = logged(run_folder("conversion_cds", corner) / "command.log", names)
    return tuple([int(found[f"code_pol{polarity}_{pressure}mmhg"]) for pressure in pressures] for polarity in (0, 1))


def ramp(corner):
    path = run_folder("model", corner) / "model/ramp.csv"
    rows = list(csv.reader(read(path).splitlines()))
    if not rows or rows[0] != ["pressure_mmhg", "code", "noisy_code"]:
        raise MissingRun(f"{shown(path)}: header is not pressure_mmhg,code,noisy_code")
    pressures, clean = [], []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3:
            raise MissingRun(f"{shown(path)}:{number}: {len(row)} fields where 3 were written")
        try:
            pressures.append(float(row[0]))
            clean.append(int(row[1]))
        except ValueError:
            raise MissingRun(f"{shown(path)}:{number}: not a number") from None
    if len(pressures) < 2:
        raise MissingRun(f"{shown(path)}: fewer than two points")
    return pressures, clean


def droop_traces():
    folder = run_folder("droop", "ff_hot")
    lsb = logged(folder / "run.log", ["lsb_x"])["lsb_x"]
    if lsb <= 0:
        raise MissingRun(f"lsb_x = {lsb:.3g} V in {shown(folder)}/run.log: the LSB step must be positive")
    path = folder / "droop_traces.txt"
    if not path.is_file():
        raise MissingRun(f"{shown(path)} is missing")
    time, *columns = ngspice.table(path, len(TRACES))
    start = next((index for index, moment in enumerate(time) if moment >= HOLD_START), None)
    end = next((index for index, moment in enumerate(time) if moment > HOLD_END), None)
    if start is None or end is None:
        raise MissingRun(f"{shown(path)} does not cover the whole hold")
    hold = [(moment - time[start]) * 1e3 for moment in time[start:end]]
    drifts = {name: [(value - column[start]) / lsb for value in column[start:end]] for name, column in zip(TRACES, columns)}
    return hold, drifts


def droop_over_temperature():
    folder = bench_folder("droop")
    found = {}
    for point in sorted(folder.glob("ff_hot_temp_*")):
        try:
            temperature = float(point.name.removeprefix("ff_hot_temp_"))
        except ValueError:
            raise MissingRun(f"{shown(point)} names no temperature") from None
        found[temperature] = logged(point / "post.log", ["droop_lsb", "droop_difference_lsb"])
    if missing := [temperature for temperature in TEMPERATURES if temperature not in found]:
        raise MissingRun(f"{shown(folder)} has no run at {', '.join(map(str, missing))} C: "
                         f"run make datasheet-runs")
    droop = [found[temperature]["droop_lsb"] for temperature in TEMPERATURES]
    difference = [found[temperature]["droop_difference_lsb"] for temperature in TEMPERATURES]
    return droop, difference


# figures

def figure(rows=1, heights=None):
    import matplotlib.pyplot as pyplot
    created, axes = pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                                    gridspec_kw={"height_ratios": heights} if heights else None)
    return created, [row[0] for row in axes]


def save(created, name):
    import matplotlib.pyplot as pyplot
    created.tight_layout()
    created.savefig(DOC / name, dpi=DPI)
    pyplot.close(created)
    print(f"doc/{name}")


def finish_codes(created, axes, error_axes, name, **legend):
    """Labels and limits shared by the plots of codes and fit errors against pressure."""
    axes.set_ylabel("code")
    axes.set_ylim(0, 1023)
    axes.legend(loc="upper left", **legend)
    error_axes.set_ylabel("fit error (LSB)")
    error_axes.set_ylim(-1.2, 1.2)
    error_axes.set_xlabel("pressure (mmHg)")
    for each in (axes, error_axes):
        each.set_xlim(-10, 530)
        each.grid(alpha=0.3)
    save(created, name)


def plot_codes(runs):
    created, (axes, error_axes) = figure(2, [2.2, 1])
    pressures_mmhg = codes.PRESSURES_MMHG
    for index, (corner, (simulated, predicted, (pressures, clean))) in enumerate(runs.items()):
        colour = COLOURS[corner]
        # errors of different corners often coincide, so each corner is moved a little sideways
        shifted = [pressure + 6 * (index - 1) for pressure in pressures_mmhg]
        low, high = simulated[0], simulated[-1]
        fitted = [low + (high - low) * (pressure - pressures_mmhg[0]) / (pressures_mmhg[-1] - pressures_mmhg[0])
                  for pressure in pressures_mmhg]
        axes.plot(pressures, clean, color=colour, linewidth=0.8, alpha=0.5)
        axes.plot(pressures_mmhg, fitted, color=colour, linewidth=0.8, linestyle="--")
        axes.plot(pressures_mmhg, simulated, "o", color=colour, markersize=5, label=f"{corner}, extracted")
        axes.plot(pressures_mmhg, predicted, "x", color="black", markersize=5)
        error_axes.plot(shifted, codes.fit_errors(pressures_mmhg, simulated), "o-", color=colour, markersize=4,
                        linewidth=0.8)
        error_axes.plot(shifted, codes.fit_errors(pressures_mmhg, predicted), "x", color=colour, markersize=6)
    axes.plot([], [], color="grey", linewidth=0.8, alpha=0.5, label="model ramp")
    axes.plot([], [], "x", color="black", markersize=5, label="model at the five pressures")
    axes.plot([], [], color="grey", linewidth=0.8, linestyle="--", label="two-point fit")
    finish_codes(created, axes, error_axes, "codes.png", fontsize=7)


def plot_ranges(ranges):
    created, (axes, error_axes) = figure(2, [2.2, 1])
    markers = {"fine": "o", "coarse": "s"}
    for mode, by_corner in ranges.items():
        pressures = conversion.MODES[mode].pressures
        for index, (corner, (trim, simulated)) in enumerate(by_corner.items()):
            colour = COLOURS[corner]
            shifted = [pressure + 4 * (index - 1) for pressure in pressures]
            axes.plot(pressures, simulated, marker=markers[mode], color=colour, markersize=4, linewidth=0.8,
                      label=f"{mode}, {corner}, trim {trim:04b}")
            error_axes.plot(shifted, codes.fit_errors(pressures, simulated), marker=markers[mode], color=colour,
                            markersize=4, linewidth=0.8)
    finish_codes(created, axes, error_axes, "ranges.png", fontsize=6, ncol=2)


def plot_cds(pairs):
    created, (split_axes, error_axes) = figure(2)
    pressures = conversion.MODES["cds"].pressures
    for index, (corner, (first, second)) in enumerate(pairs.items()):
        colour = COLOURS[corner]
        shifted = [pressure + 6 * (index - 1) for pressure in pressures]
        means = [(zero + one) / 2 for zero, one in zip(first, second)]
        split_axes.plot(shifted, [one - zero for zero, one in zip(first, second)], "o-", color=colour, markersize=4,
                        linewidth=0.8, label=f"{corner}, extracted")
        error_axes.plot(shifted, codes.fit_errors(pressures, first), "x--", color=colour, markersize=5, linewidth=0.8)
        error_axes.plot(shifted, codes.fit_errors(pressures, means), "o-", color=colour, markersize=4, linewidth=0.8)
    error_axes.plot([], [], "x--", color="grey", markersize=5, linewidth=0.8, label="pol = 0 code alone")
    error_axes.plot([], [], "o-", color="grey", markersize=4, linewidth=0.8, label="mean of the pair")
    split_axes.set_ylabel("pol 1 - pol 0 (codes)")
    split_axes.set_ylim(-0.5, max(one - zero for first, second in pairs.values() for zero, one in zip(first, second)) + 1.5)
    split_axes.legend(loc="upper right", fontsize=7, ncol=3)
    error_axes.set_ylabel("fit error (LSB)")
    error_axes.set_ylim(-1.2, 1.2)
    error_axes.set_xlabel("pressure (mmHg)")
    error_axes.legend(loc="lower right", fontsize=7, ncol=2)
    for axes in (split_axes, error_axes):
        axes.set_xlim(-10, 530)
        axes.grid(alpha=0.3)
    save(created, "cds.png")


def plot_linearity(ramps):
    created, (inl_axes, dnl_axes) = figure(2)
    for corner, (_, clean) in ramps.items():
        inl, dnl = model.linearity(clean)
        inl_axes.plot(list(inl), list(inl.values()), color=COLOURS[corner], linewidth=0.8, drawstyle="steps-post",
                      label=f"{corner}, model")
        # the corners overlap over most codes, so only tt is drawn for DNL
        if corner == "tt":
            dnl_axes.plot(list(dnl), list(dnl.values()), color=COLOURS[corner], linewidth=0.8, drawstyle="steps-post",
                          label="tt, model")
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    for axes in (inl_axes, dnl_axes):
        axes.set_xlim(0, 1023)
        axes.grid(alpha=0.3)
    inl_axes.margins(y=0.3)
    inl_axes.legend(loc="upper right", fontsize=8, ncol=3)
    dnl_axes.legend(loc="upper right", fontsize=8)
    save(created, "linearity.png")


def plot_droop_time(hold, drifts):
    created, (axes,) = figure()
    styles = {"t": "-", "s": "-.", "plain": "--"}
    colours = {"x": "#1f5fbf", "z": "#c8382c"}
    for name, drift in drifts.items():
        copy, _, node = name.split("_")
        axes.plot(hold, drift, linestyle=styles[copy], color=colours[node], linewidth=1.0)
    for copy, label in (("t", "T-switch, extracted"), ("s", "T-switch, schematic"), ("plain", "plain, schematic")):
        for node in ("x", "z"):
            axes.plot([], [], linestyle=styles[copy], color=colours[node], label=f"{node.upper()}, {label}")
    axes.axvline(CONVERSION * 1e3, color="black", linewidth=0.6, linestyle=":")
    axes.text(CONVERSION * 1e3 + 1, 0.05, "10 ms", fontsize=8, va="bottom")
    axes.set_xlabel("time from the start of hold (ms)")
    axes.set_ylabel("drift (LSB at X)")
    axes.set_xlim(0, hold[-1])
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    save(created, "droop_time.png")


def plot_droop_temperature(droop, difference):
    created, (axes,) = figure()
    axes.semilogy(TEMPERATURES, droop, "o-", color="#c8382c", label="worst node, extracted")
    axes.semilogy(TEMPERATURES, difference, "s--", color="#1f5fbf", markersize=4, label="X - Z, extracted")
    axes.axhline(DROOP_LIMIT_LSB, color="black", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("droop over 10 ms (LSB)")
    axes.set_xlim(-3, 73)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper left", fontsize=8)
    save(created, "droop_temperature.png")


def main():
    global SIGNOFF_RUN
    if len(sys.argv) > 2:
        raise MissingRun("give at most one signoff run folder")
    if len(sys.argv) == 2:
        SIGNOFF_RUN = Path(sys.argv[1]).resolve()

    # read every run first, so that a missing one stops the script before any picture is replaced
    runs = {corner: (*conversion_codes(corner), ramp(corner)) for corner in CORNERS}
    ranges = {mode: {corner: range_codes(mode, corner) for corner in CORNERS} for mode in ("fine", "coarse")}
    pairs = {corner: cds_codes(corner) for corner in CORNERS}
    hold, drifts = droop_traces()
    droop, difference = droop_over_temperature()

    try:
        import matplotlib
    except ImportError:
        raise MissingRun("matplotlib is missing: python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")

    plot_codes(runs)
    plot_ranges(ranges)
    plot_cds(pairs)
    plot_linearity({corner: run[2] for corner, run in runs.items()})
    plot_droop_time(hold, drifts)
    plot_droop_temperature(droop, difference)


if __name__ == "__main__":
    try:
        main()
    except (MissingRun, ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"plots: {error}")
