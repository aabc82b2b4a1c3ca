"""Conversion bench: five whole-circuit transients, one a pressure, and the host's fit through them."""

import os
import shutil
import sys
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

* one conversion after reset, read on the next cycle 0
.tran 1u {stop} 0 {max_step}
{measures}
* extremes through the hold and the swap back at the end of the conversion
.meas tran y_min min v(xcore.xcdac.y) from={hold} to={end}
.meas tran y_max max v(xcore.xcdac.y) from={hold} to={end}
.meas tran x_min min v(x) from={hold} to={end}
.meas tran x_max max v(x) from={hold} to={end}
.end
"""


def deck(pressure, header, netlist, max_step):
    read = 11.25 * PERIOD
    measures = "\n".join(f".meas tran {name} find v({name}) at={read:.6e}" for name in BITS + ["valid"])
    return DECK.format(pressure=pressure, header=header, netlist=netlist, root=ROOT, stop=f"{11.3 * PERIOD:.6e}",
                       max_step=max_step, measures=measures, hold=f"{0.5 * PERIOD + 1e-6:.6e}", end=f"{11.1 * PERIOD:.6e}")


def convert(pressure, folder, header, netlist, supply, library, max_step="2u"):
    """Run one conversion and return its code and the extremes of X and Y."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(library, folder / "sar_cosim.so")
    path = folder / "conversion.sp"
    path.write_text(deck(pressure, header, netlist, max_step))
    text = ngspice.run(path, folder / "conversion.log")
    found = ngspice.values(text, BITS + ["valid", "y_min", "y_max", "x_min", "x_max"])
    if codes.code_from_bits([found["valid"]], supply) != 1:
        raise ngspice.SimulationError(f"{pressure} mmHg: no valid code when it is read")
    return codes.code_from_bits([found[name] for name in BITS], supply), found


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    library = ROOT / "build/cosim/sar_cosim.so"
    if not library.exists():
        sys.exit(f"{library} is missing: run make cosim")

    # five single-threaded ngspice runs and the model's block runs side by side, each in its own folder
    with ThreadPoolExecutor(max_workers=len(codes.PRESSURES_MMHG) + 1) as pool:
        runs = [pool.submit(convert, pressure, folder / f"p{pressure}", header, netlist, supply, library)
                for pressure in codes.PRESSURES_MMHG]
        modelled = pool.submit(model.from_environment, folder / "model")
        converted = [run.result() for run in runs]
        converter = modelled.result()

    results, lowest, highest = [], {"x": [], "y": []}, {"x": [], "y": []}
    for pressure, (code, found) in zip(codes.PRESSURES_MMHG, converted):
        results.append(code)
        for node in lowest:
            lowest[node].append(found[f"{node}_min"])
            highest[node].append(found[f"{node}_max"])
        print(f"code_{pressure}mmhg = {code}")

    errors = codes.fit_errors(codes.PRESSURES_MMHG, results)
    for pressure, error in zip(codes.PRESSURES_MMHG, errors):
        print(f"error_{pressure}mmhg_lsb = {error:.4f}")
    for node in lowest:
        print(f"{node}_lowest_v = {min(lowest[node]):.4f}")
        print(f"{node}_highest_v = {max(highest[node]):.4f}")
    print(f"code_error_lsb = {abs(codes.worst(errors)):.4f}")

    # the model at the same corner, from its own block runs in this folder
    for line in model.describe(converter):
        print(f"model_{line}" if not line.startswith("#") else line)
    predicted = [converter.convert(pressure) for pressure in codes.PRESSURES_MMHG]
    for pressure, code in zip(codes.PRESSURES_MMHG, predicted):
        print(f"model_code_{pressure}mmhg = {code}")
        print(f"model_residue_{pressure}mmhg_lsb = {converter.residue_lsb(pressure):.3f}")
    print(f"model_agreement_lsb = {agreement(predicted, results)}")


def agreement(predicted, simulated):
    """Largest difference between model and transistor codes, in LSB."""
    if len(predicted) != len(simulated) or not simulated:
        raise ValueError("the model and the transistors must give a code at each pressure")
    return abs(codes.worst([model_code - code for model_code, code in zip(predicted, simulated)]))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"conversion: {error}")
