"""Code transitions around the two major carries on the transistors, beside the model's.

Each transition k is the pressure at which the code first reaches k. The transistor's is bisected
on the pressure, one whole-circuit conversion a step, inside a bracket that the model centres.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import conversion, model, ngspice

TRANSITIONS = (255, 256, 511, 512)
BRACKET_MMHG = 1.5
STEPS = 7
MODEL_STEPS = 40


def bisect(code_at, code, low, high, steps):
    """Narrow [low, high] around the pressure where code_at first reaches code, in steps halvings.

    code_at must give less than code at low and at least code at high.
    """
    if code_at(low) >= code or code_at(high) < code:
        raise ValueError(f"the bracket {low:.4f} to {high:.4f} mmHg does not hold transition {code}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if code_at(middle) >= code:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, supply = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    library = conversion.ROOT / "build/cosim/sar_cosim.so"
    converter = model.from_environment(folder / "model")

    modelled = {code: bisect(converter.convert, code, *model.WINDOW_MMHG[0], MODEL_STEPS) for code in TRANSITIONS}
    mmhg_per_lsb = (modelled[512] - modelled[256]) / 256

    def transistor(code):
        runs = iter(range(2 * STEPS + 2))

        def code_at(pressure):
            return conversion.convert(pressure, folder / f"t{code}_{next(runs)}", header, netlist, supply, library)[0]
        centre = modelled[code]
        return bisect(code_at, code, centre - BRACKET_MMHG, centre + BRACKET_MMHG, STEPS)

    with ThreadPoolExecutor(max_workers=len(TRANSITIONS)) as pool:
        simulated = dict(zip(TRANSITIONS, pool.map(transistor, TRANSITIONS)))

    resolution = 2 * BRACKET_MMHG / 2 ** STEPS / mmhg_per_lsb
    print(f"# transistor transitions are bisected to {resolution:.3f} LSB")
    for code in TRANSITIONS:
        print(f"transition_{code}_mmhg = {simulated[code]:.4f}")
        print(f"model_transition_{code}_mmhg = {modelled[code]:.4f}")
        print(f"transition_{code}_model_difference_lsb = {(simulated[code] - modelled[code]) / mmhg_per_lsb:.3f}")
    for below in (255, 511):
        width = (simulated[below + 1] - simulated[below]) / mmhg_per_lsb
        model_width = (modelled[below + 1] - modelled[below]) / mmhg_per_lsb
        print(f"code_{below}_width_lsb = {width:.3f}")
        print(f"model_code_{below}_width_lsb = {model_width:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"carries: {error}")
