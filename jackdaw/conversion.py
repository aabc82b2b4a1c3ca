"""Conversion benches: five whole-circuit transients, one a pressure, and the host's fit through them, in each range."""

import os
import shutil
import sys
from dataclasses import dataclass, replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import codes, model, ngspice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.1e3
BITS = [f"code{bit}" for bit in range(9, -1, -1)]

DECK = """* conversion at {pressure} mmHg
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cdc_core.spice"
.include "{root}/benches/sensor.spice"
.param p_mmhg={pressure}
.model sar_logic d_cosim simulation="./sar_cosim.so"
.include "{root}/benches/harness.spice"
.param fsr={fsr} trim={trim} cds={cds} release={release} sensor_base={sensor_base}

* conversions after reset, each read on the cycle 0 that follows it
.tran 1u {stop} 0 {max_step}
{measures}
* the pfets that pass drvs and vdac have their wells on vref
.meas tran drvs_above_vref max par('v(drvs)-v(vref)') from={start} to={end}
.meas tran vdac_above_vref max par('v(xcore.vdac)-v(vref)') from={start} to={end}
.end
"""

CONVERSION_MEASURES = """* conversion {index}
{reads}
{held}
* extremes through the hold and the drive's swap at the end of the conversion
.meas tran {prefix}y_min min v(xcore.xcdac.y) from={hold} to={end}
.meas tran {prefix}y_max max v(xcore.xcdac.y) from={hold} to={end}
.meas tran {prefix}x_min min v(x) from={hold} to={end}
.meas tran {prefix}x_max max v(x) from={hold} to={end}
.meas tran {prefix}drvs_min min v(drvs) from={hold} to={end}
.meas tran {prefix}drvs_max max v(drvs) from={hold} to={end}
.meas tran {prefix}drvr_min min v(xcore.drvr) from={hold} to={end}
.meas tran {prefix}drvr_max max v(xcore.drvr) from={hold} to={end}
* and through the bit decisions alone
.meas tran {prefix}y_decisions_min min v(xcore.xcdac.y) from={hold} to={decided}
.meas tran {prefix}y_decisions_max max v(xcore.xcdac.y) from={hold} to={decided}
.meas tran {prefix}x_decisions_min min v(x) from={hold} to={decided}
.meas tran {prefix}x_decisions_max max v(x) from={hold} to={decided}"""

RANGE_BITS = ["range1", "range0"]
TAGS = RANGE_BITS + ["pol", "valid"]
HELD_FSR = ["fsr1", "fsr0"]
HELD_TRIM = ["trim3", "trim2", "trim1", "trim0"]
EXTREMES = ["y_min", "y_max", "x_min", "x_max", "drvs_min", "drvs_max", "drvr_min", "drvr_max",
            "y_decisions_min", "y_decisions_max", "x_decisions_min", "x_decisions_max"]
RISES = ["drvs_above_vref", "vdac_above_vref"]
PREFIXES = ("", "second_")


@dataclass(frozen=True)
class Mode:
    """A range of the converter and how its bench runs it.

    The base range keeps the reset that its signed-off figures were run with, released in the
    clock's high phase, so the first conversion runs in the reset mode. Every other mode releases
    reset in the low phase, so the first conversion takes the mode pins, and reads one period later.
    With cds each run converts a pair, pol = 0 then pol = 1.
    """
    name: str
    fsr: int
    pressures: tuple
    target: int = 0
    trim_step_codes: float = 32.0
    release: float = 50e-6
    lead: float = 0.0
    cds: int = 0

    @property
    def prefixes(self):
        """Prefix of each conversion's measures, one a conversion of the run."""
        return PREFIXES if self.cds else PREFIXES[:1]


MODES = {
    "base": Mode("base", 0, codes.PRESSURES_MMHG),
    "fine": Mode("fine", 1, (0, 65, 130, 195, 260), target=220, trim_step_codes=64.0, release=500e-6, lead=PERIOD),
    "coarse": Mode("coarse", 2, codes.PRESSURES_MMHG, target=350, trim_step_codes=16.0, release=500e-6, lead=PERIOD),
    "spread": Mode("spread", 0, (0, 520), target=200, release=500e-6, lead=PERIOD),
    "cds": Mode("cds", 0, codes.PRESSURES_MMHG, release=500e-6, lead=PERIOD, cds=1),
}
MODES.update({f"cds_{name}": replace(MODES[name], name=f"cds_{name}", cds=1) for name in ("fine", "coarse")})
SPREAD_FF = (-60, 60)
TRIM_MIDDLE = 8
TRIM_TRIALS = 4
SENSOR_BASE = 1.6e-12


def deck(pressure, header, netlist, max_step, mode=MODES["base"], trim=TRIM_MIDDLE, sensor_base=SENSOR_BASE):
    blocks = []
    for index, prefix in enumerate(mode.prefixes):
        start = 11 * index * PERIOD + mode.lead
        read = start + 11.25 * PERIOD
        middle = start + 5.25 * PERIOD
        reads = "\n".join(f".meas tran {prefix}{name} find v({name}) at={read:.6e}" for name in BITS + TAGS)
        held = "\n".join(f".meas tran {prefix}held_{name} find v({name}) at={middle:.6e}" for name in HELD_FSR + HELD_TRIM)
        blocks.append(CONVERSION_MEASURES.format(index=index + 1, prefix=prefix, reads=reads, held=held,
                                                 hold=f"{start + 0.5 * PERIOD + 1e-6:.6e}", end=f"{start + 11.1 * PERIOD:.6e}",
                                                 decided=f"{start + 10.9 * PERIOD:.6e}"))
    last = 11 * len(mode.prefixes) * PERIOD + mode.lead
    return DECK.format(pressure=pressure, header=header, netlist=netlist, root=ROOT, stop=f"{last + 0.3 * PERIOD:.6e}",
                       max_step=max_step, measures="\n".join(blocks), start=f"{mode.lead:.6e}", end=f"{last + 0.1 * PERIOD:.6e}",
                       fsr=mode.fsr, trim=trim, cds=mode.cds, release=f"{mode.release:.6e}", sensor_base=f"{sensor_base:.6e}")


def registered(found, supply, prefix=""):
    """The range, trim and polarity that the logic converted in, from the core's pins in mid-conversion and the tags."""
    fsr = codes.code_from_bits([found[f"{prefix}held_{name}"] for name in HELD_FSR], supply)
    trim = codes.code_from_bits([found[f"{prefix}held_{name}"] for name in HELD_TRIM], supply)
    tag = codes.code_from_bits([found[f"{prefix}{name}"] for name in RANGE_BITS], supply)
    polarity = codes.code_from_bits([found[f"{prefix}pol"]], supply)
    return fsr, trim, tag, polarity


def check_mode(found, supply, mode, trim, pressure):
    """Fail unless every conversion of the run was registered and tagged in the mode asked for.

    With cds the pair must come as pol = 0 then pol = 1. The core's range pins read 00 for fsr = 11.
    """
    for index, prefix in enumerate(mode.prefixes):
        if codes.code_from_bits([found[f"{prefix}valid"]], supply) != 1:
            raise ngspice.SimulationError(f"{pressure} mmHg: no valid code when conversion {index + 1} is read")
        fsr, held_trim, tag, polarity = registered(found, supply, prefix)
        expected = (mode.fsr % 3, trim, mode.fsr % 3, index if mode.cds else 0)
        for name, seen, wanted in zip(("range pins", "trim pins", "range tag", "polarity tag"), (fsr, held_trim, tag, polarity), expected):
            if seen != wanted:
                raise ngspice.SimulationError(f"{pressure} mmHg: conversion {index + 1} ran with {name} {seen}, not {wanted}")


def convert(pressure, folder, header, netlist, supply, library, max_step="2u", mode=MODES["base"], trim=TRIM_MIDDLE,
            sensor_base=SENSOR_BASE):
    """Run one conversion, or a CDS pair, and return its code and the figures of the run.

    A pair returns the mean of its two codes, and found["pair"] holds the pol = 0 and pol = 1 codes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(library, folder / "sar_cosim.so")
    path = folder / "conversion.sp"
    path.write_text(deck(pressure, header, netlist, max_step, mode, trim, sensor_base))
    text = ngspice.run(path, folder / "conversion.log")
    names = [prefix + name for prefix in mode.prefixes
             for name in BITS + TAGS + EXTREMES + [f"held_{held}" for held in HELD_FSR + HELD_TRIM]]
    found = ngspice.values(text, names + RISES)
    check_mode(found, supply, mode, trim, pressure)
    pair = tuple(codes.code_from_bits([found[prefix + name] for name in BITS], supply) for prefix in mode.prefixes)
    found["pair"] = pair
    return (pair[0] if len(pair) == 1 else sum(pair) / 2), found


def next_trim(trim, code, mode):
    """The trim that the last code suggests for the target, one step of the trim moving the code by about its step."""
    return min(15, max(0, trim + round((mode.target - code) / mode.trim_step_codes)))


def search_trim(run, mode):
    """Trim whose code at 0 mmHg lies nearest the target, as the host picks it at zeroing.

    run(trim) converts at 0 mmHg. The search starts at the middle code and follows the step
    that each code suggests, at most TRIM_TRIALS conversions. Returns the trim and every trial.
    """
    trials, trim = {}, TRIM_MIDDLE
    for _ in range(TRIM_TRIALS):
        if trim in trials:
            break
        trials[trim] = run(trim)
        trim = next_trim(trim, trials[trim][0], mode)
    best = min(trials, key=lambda tried: (abs(trials[tried][0] - mode.target), tried))
    return best, trials


def main(mode):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    library = ROOT / "build/cosim/sar_cosim.so"
    if not library.exists():
        sys.exit(f"{library} is missing: run make cosim")

    def run(pressure, trim):
        return convert(pressure, folder / f"p{pressure}_trim{trim}", header, netlist, supply, library, mode=mode, trim=trim)

    # single-threaded ngspice runs and the model's block runs side by side, each in its own folder;
    # the trim search runs its conversions at 0 mmHg one after another
    lowest_pressure, *others = mode.pressures
    with ThreadPoolExecutor(max_workers=len(mode.pressures) + 1) as pool:
        modelled = pool.submit(model.from_environment, folder / "model", mode.fsr)
        if mode.target:
            trim, trials = search_trim(lambda trial: run(lowest_pressure, trial), mode)
        else:
            trim, trials = TRIM_MIDDLE, {}
        first = pool.submit(lambda: trials[trim] if trim in trials else run(lowest_pressure, trim))
        runs = [first] + [pool.submit(run, pressure, trim) for pressure in others]
        converted = [each.result() for each in runs]
        converter = modelled.result()

    print(f"trim = {trim}")
    for tried, (code, _) in sorted(trials.items()):
        print(f"trim_search_{tried}_code = {code}")
    results = []
    for pressure, (code, found) in zip(mode.pressures, converted):
        results.append(code)
        if mode.cds:
            for polarity, each in enumerate(found["pair"]):
                print(f"code_pol{polarity}_{pressure}mmhg = {each}")
            print(f"code_{pressure}mmhg = {code:.1f}")
        else:
            print(f"code_{pressure}mmhg = {code}")

    errors = codes.fit_errors(mode.pressures, results)
    for pressure, error in zip(mode.pressures, errors):
        print(f"error_{pressure}mmhg_lsb = {error:.4f}")
    for node in ("x", "y", "drvs", "drvr"):
        print(f"{node}_lowest_v = {min(found[f'{prefix}{node}_min'] for _, found in converted for prefix in mode.prefixes):.4f}")
        print(f"{node}_highest_v = {max(found[f'{prefix}{node}_max'] for _, found in converted for prefix in mode.prefixes):.4f}")
    for node in ("x", "y"):
        for polarity, prefix in enumerate(mode.prefixes):
            name = f"{node}_pol{polarity}" if mode.cds else node
            print(f"{name}_decisions_lowest_v = {min(found[f'{prefix}{node}_decisions_min'] for _, found in converted):.4f}")
            print(f"{name}_decisions_highest_v = {max(found[f'{prefix}{node}_decisions_max'] for _, found in converted):.4f}")
        if mode.cds:
            print(f"{node}_pol1_lowest_v = {min(found[f'second_{node}_min'] for _, found in converted):.4f}")
            print(f"{node}_pol1_highest_v = {max(found[f'second_{node}_max'] for _, found in converted):.4f}")
    for name in RISES:
        print(f"{name}_v = {max(found[name] for _, found in converted):.4f}")
    print(f"code_error_lsb = {abs(codes.worst(errors)):.4f}")

    # the model at the same corner and trim, from its own block runs in this folder
    converter.trim = trim
    for line in model.describe(converter):
        print(f"model_{line}" if not line.startswith("#") else line)
    predicted = []
    for pressure in mode.pressures:
        if mode.cds:
            pair = [converter.convert(pressure, polarity=polarity) for polarity in (0, 1)]
            for polarity, each in enumerate(pair):
                print(f"model_code_pol{polarity}_{pressure}mmhg = {each}")
            predicted.append(sum(pair) / 2)
            print(f"model_code_{pressure}mmhg = {predicted[-1]:.1f}")
        else:
            predicted.append(converter.convert(pressure))
            print(f"model_code_{pressure}mmhg = {predicted[-1]}")
            print(f"model_residue_{pressure}mmhg_lsb = {converter.residue_lsb(pressure):.3f}")
    print(f"model_agreement_lsb = {agreement(predicted, results)}")


def spread():
    """The base range with the sensor's base capacitance 60 fF low and high, at trim 1000 and after
    the host's trim at 0 mmHg: codes at both ends of the window and the codes left beyond them."""
    mode = MODES["spread"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    library = ROOT / "build/cosim/sar_cosim.so"
    low, high = mode.pressures

    def run(offset, pressure, trim):
        base = SENSOR_BASE + offset * 1e-15
        return convert(pressure, folder / f"base{offset:+d}ff_p{pressure}_trim{trim}", header, netlist, supply, library,
                       mode=mode, trim=trim, sensor_base=base)[0]

    def one_sensor(offset):
        untrimmed = (run(offset, low, TRIM_MIDDLE), run(offset, high, TRIM_MIDDLE))
        trim, trials = search_trim(lambda trial: (run(offset, low, trial), {}), mode)
        return untrimmed, trim, (trials[trim][0], run(offset, high, trim))

    with ThreadPoolExecutor(max_workers=len(SPREAD_FF)) as pool:
        results = dict(zip(SPREAD_FF, pool.map(one_sensor, SPREAD_FF)))
    for offset, (untrimmed, trim, trimmed) in results.items():
        name = f"base{'minus' if offset < 0 else 'plus'}{abs(offset)}ff"
        for when, (bottom, top) in (("untrimmed", untrimmed), ("trimmed", trimmed)):
            print(f"{name}_{when}_code_{low}mmhg = {bottom}")
            print(f"{name}_{when}_code_{high}mmhg = {top}")
            print(f"{name}_{when}_codes_left = {min(bottom, 1023 - top)}")
        print(f"{name}_trim = {trim}")


def agreement(predicted, simulated):
    """Largest difference between model and transistor codes, in LSB."""
    if len(predicted) != len(simulated) or not simulated:
        raise ValueError("the model and the transistors must give a code at each pressure")
    return abs(codes.worst([model_code - code for model_code, code in zip(predicted, simulated)]))


if __name__ == "__main__":
    try:
        name = sys.argv[1] if len(sys.argv) > 1 else "base"
        if name == "spread":
            spread()
        elif name in MODES:
            main(MODES[name])
        else:
            raise ValueError(f"no range called {name}: {', '.join(MODES)}")
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"conversion: {error}")
