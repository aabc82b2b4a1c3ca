"""Droop of the floating nodes in LSB, from the drift that the droop deck measures.

A node's droop is its drift over the hold divided by its own step when the LSB toggles.
Z has no step of its own: it moves the comparator threshold, so it is divided by the step at X,
and so is the difference X - Z that the comparator sees. In the fine range the DAC's plates swing
to VCM instead of VREF, so the same drift is divided by the steps that the LSB plate gives
when it rises to VCM.

With correlated double sampling a pol = 0 code moves by +(dX - dZ) and a pol = 1 code by
-(dX' - dZ'), where the primed drifts are the mirrored copy's, so the mean of the pair keeps half
their difference. Leakage that is the same at both polarities' levels cancels, and whatever
differs between the two sides of VCM stays (M1's channel toward its middle node at VCM, or the
bias dependence of a junction).
"""

import os
import sys
from pathlib import Path

from . import ngspice

MIRROR = "mirror"
COPIES = ("t", "s", "plain", MIRROR)
CASES = ("lo", "hi")
NODES = ("x", "y", "z")
DIFFERENCE = "xz"
HOLDS = ("10ms", "100ms")
STEP_OF = {"x": "lsb_x", "y": "lsb_y", "z": "lsb_x", DIFFERENCE: "lsb_x"}
STEP_OF_FINE = {"x": "lsb_x_fine", "y": "lsb_y_fine", "z": "lsb_x_fine", DIFFERENCE: "lsb_x_fine"}


def names(copies=COPIES):
    drifts = [f"dv_{copy}_{case}_{node}_{hold}" for copy in copies for case in CASES for node in STEP_OF for hold in HOLDS]
    return drifts + sorted(set(STEP_OF.values()) | set(STEP_OF_FINE.values()))


def droops(found, copies=COPIES, steps=STEP_OF):
    """Droop in LSB for every copy, case, node and hold time, each drift over the step that steps names."""
    for step in set(steps.values()):
        if found[step] <= 0:
            raise ValueError(f"{step} = {found[step]:.3g} V: the LSB step must be positive")
    return {(copy, case, node, hold): abs(found[f"dv_{copy}_{case}_{node}_{hold}"]) / found[steps[node]]
            for copy in copies for case in CASES for node in steps for hold in HOLDS}


def pair(found, case, node, hold, steps=STEP_OF):
    """Drift of t and of its mirror for one node, split into the half sum that a CDS pair cancels and the
    half difference that it keeps, each over the node's step in LSB and signed."""
    step = found[steps[node]]
    if step <= 0:
        raise ValueError(f"{steps[node]} = {step:.3g} V: the LSB step must be positive")
    own, mirrored = found[f"dv_t_{case}_{node}_{hold}"], found[f"dv_{MIRROR}_{case}_{node}_{hold}"]
    return (own + mirrored) / 2 / step, (own - mirrored) / 2 / step


def worst_pair(found, hold):
    """The largest code error left in the mean of a pair over one hold time, and the case that sets it."""
    kept = {case: abs(pair(found, case, DIFFERENCE, hold)[1]) for case in CASES}
    case = max(kept, key=kept.get)
    return kept[case], case


def worst(table, copy, hold, nodes=NODES):
    """The largest droop of one copy over one hold time among the given nodes, and where it is."""
    picks = {key: value for key, value in table.items() if key[0] == copy and key[3] == hold and key[2] in nodes}
    if not picks:
        raise ValueError(f"no droop for copy {copy} over {hold}")
    key = max(picks, key=picks.get)
    return picks[key], key


def main(copies):
    if unknown := set(copies) - set(COPIES):
        raise ValueError(f"unknown copies {', '.join(sorted(unknown))}")
    text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    ngspice.check(text, "droop run")
    found = ngspice.values(text, names(copies))
    table = droops(found, copies)
    fine = droops(found, copies, STEP_OF_FINE)
    for (copy, case, node, hold), value in sorted(table.items()):
        print(f"droop_{copy}_{case}_{node}_{hold}_lsb = {value:.4f}")
    for (copy, case, node, hold), value in sorted(fine.items()):
        if copy == "t" and hold == "10ms":
            print(f"droop_fine_{case}_{node}_lsb = {value:.4f}")
    for figure, copy, hold, nodes in (("droop_lsb", "t", "10ms", NODES), ("droop_100ms_lsb", "t", "100ms", NODES),
                                      ("droop_schematic_lsb", "s", "10ms", NODES),
                                      ("droop_plain_lsb", "plain", "10ms", NODES),
                                      ("droop_difference_lsb", "t", "10ms", (DIFFERENCE,)),
                                      ("droop_difference_100ms_lsb", "t", "100ms", (DIFFERENCE,))):
        if copy not in copies:
            continue
        value, (_, case, node, _) = worst(table, copy, hold, nodes)
        print(f"{figure} = {value:.4f}")
        print(f"{figure} is set by node {node} with y at its {'low' if case == 'lo' else 'high'} end")
    if "t" in copies:
        value, (_, case, node, _) = worst(fine, "t", "10ms")
        print(f"droop_fine_lsb = {value:.4f}")
        print(f"droop_fine_lsb is set by node {node} with y at its {'low' if case == 'lo' else 'high'} end")
    if MIRROR in copies:
        if "t" not in copies:
            raise ValueError("the mirrored copy is read only beside t")
        for hold in HOLDS:
            for case in CASES:
                for node in NODES:
                    shared, kept = pair(found, case, node, hold)
                    print(f"droop_cds_{case}_{node}_{hold}_shared_lsb = {shared:.4f}")
                    print(f"droop_cds_{case}_{node}_{hold}_kept_lsb = {kept:.4f}")
        for figure, hold in (("droop_cds_lsb", "10ms"), ("droop_100ms_cds_lsb", "100ms")):
            value, case = worst_pair(found, hold)
            print(f"{figure} = {value:.4f}")
            print(f"{figure} is set by the pair with y at its {'low' if case == 'lo' else 'high'} end in pol = 0")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or COPIES)
    except (ngspice.SimulationError, ValueError, OSError) as error:
        sys.exit(f"droop: {error}")
