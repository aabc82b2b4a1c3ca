"""Flow bench: routing, slack at the slow and fast corners and power of the routed SAR logic."""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from jackdaw.logic import BenchError, CELLS, ROOT, ROUTED, built, require, routed_gate_level

SDC = ROOT / "flow/sar_logic.sdc"
CORNERS = {
    "slow": CELLS / "lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": CELLS / "lib/sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DERATE = 0.05
# power runs: the plusarg that holds the mode pins, what the testbench prints for it, and
# whether pol = 1 codes must come
MODES = {
    "base": ("+base_mode", "mode pins held at fsr = 00, trim = 1000 and cds = 0", False),
    "cds": ("+cds_mode", "mode pins held at fsr = 00, trim = 1000 and cds = 1", True),
}

# sta takes activity from cell pins, so the dump reaches one level into the cells
DUMP = """module activity_dump;
    initial begin
        $dumpfile("activity.vcd");
        $dumpvars(2, sar_logic_tb.dut);
    end
endmodule
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# report parsing

def route_violations(drc_report, metrics):
    """Markers left by the detailed router plus nets that break the antenna rule."""
    markers = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    try:
        figures = json.loads(metrics)
        counted = figures["detailedroute__route__drc_errors"]
        antenna = figures["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the route metrics can't be read: {error!r}")
    if not all(isinstance(value, int) and value >= 0 for value in (counted, antenna)):
        raise BenchError(f"the route metrics give {counted!r} markers and {antenna!r} antenna nets")
    if counted != markers:
        raise BenchError(f"the route metrics count {counted} markers and the report lists {markers}")
    return markers + antenna


def worst_slack(output, kind):
    """The one 'worst slack max' or 'worst slack min' line of an sta log, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"sta printed the worst {kind} slack {len(found)} times")
    try:
        slack = float(found[0])
    except ValueError:
        raise BenchError(f"sta printed the worst {kind} slack as {found[0]}")
    if not math.isfinite(slack):
        raise BenchError(f"the worst {kind} slack is {found[0]}, so nothing is timed")
    return slack


def worst_over_corners(slacks):
    if not slacks:
        raise BenchError("no corner was timed")
    return min(slacks.values())


def unannotated_drivers(output):
    """Driver pins that sta found without parasitics."""
    counts = re.search(r"^Found (\d+) unannotated drivers\.\n(.*?)^Found (\d+) partially unannotated drivers\.",
                       output, re.MULTILINE | re.DOTALL)
    if counts is None:
        raise BenchError("sta printed no parasitic annotation report")
    pins = counts.group(2).split()
    if len(pins) != int(counts.group(1)):
        raise BenchError(f"sta counted {counts.group(1)} unannotated drivers and listed {len(pins)}")
    if int(counts.group(3)) != 0:
        raise BenchError(f"{counts.group(3)} drivers are partly without parasitics")
    return pins


def floating(netlist, pin):
    """Whether the output pin INSTANCE/PORT is left unconnected in the Verilog netlist."""
    instance, port = pin.rsplit("/", 1)
    cell = re.search(rf"\s\\?{re.escape(instance)}\s+\((.*?)\);", netlist, re.DOTALL)
    if cell is None:
        raise BenchError(f"{instance} is not in the routed netlist")
    return f".{port}(" not in cell.group(1)


def warnings(output):
    return [line for line in output.splitlines() if re.match(r"(Warning|Error)\b", line)]


def power_nw(output):
    """Total power from report_power, in nW."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$",
                       output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"sta printed {len(found)} power totals")
    internal, switching, leakage, total = map(float, found[0])
    if not math.isclose(total, internal + switching + leakage, rel_tol=1e-2) or total <= 0:
        raise BenchError(f"the power total {total} W is not the sum of its parts")
    return total * 1e9


def polarities(output):
    """Counts of the codes of pol = 0 and pol = 1 that the testbench converted."""
    found = re.findall(r"^polarity of the codes: 0 (\d+) times, 1 (\d+) times;", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the testbench printed its polarity counts {len(found)} times")
    return tuple(map(int, found[0]))


def unannotated_activity(output):
    found = re.findall(r"^unannotated\s+(\d+)$", output, re.MULTILINE)
    annotated = re.findall(r"^vcd\s+(\d+)$", output, re.MULTILINE)
    if len(found) != 1 or len(annotated) != 1:
        raise BenchError("sta printed no activity annotation report")
    if int(annotated[0]) == 0:
        raise BenchError("the VCD annotated no pin")
    return int(found[0])


# sta runs

def run_sta(folder, name, script):
    require("sta")
    path = Path(folder) / f"{name}.tcl"
    path.write_text(script)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"sta {name} exited with {done.returncode}:\n" + output[-2000:])
    if found := warnings(output):
        raise BenchError(f"sta {name}:\n" + "\n".join(found))
    return output


def design(liberty):
    # The platform has one set of OpenRCX rules, so both corners read the flow's nominal SPEF.
    return f"""read_liberty {{{liberty}}}
read_verilog {{{built(f"results/{ROUTED}/6_final.v")}}}
link_design sar_logic
read_sdc {{{SDC}}}
set_propagated_clock [all_clocks]
read_spef {{{built(f"results/{ROUTED}/6_final.spef")}}}
"""


def time_corner(folder, corner):
    # the rows are defined with the derate, so it is set here whatever the SDC says
    # rst_n has no input delay on purpose: its bound is a set_max_delay
    script = design(CORNERS[corner]) + f"""set_timing_derate -early {1 - DERATE}
set_timing_derate -late {1 + DERATE}
report_parasitic_annotation -report_unannotated
check_setup -verbose -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks
report_checks -path_delay max -digits 3 > {corner}_setup.rpt
report_checks -path_delay min -digits 3 > {corner}_hold.rpt
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""
    output = run_sta(folder, f"sta_{corner}", script)
    netlist = built(f"results/{ROUTED}/6_final.v").read_text()
    if wired := [pin for pin in unannotated_drivers(output) if not floating(netlist, pin)]:
        raise BenchError(f"{corner}: nets without parasitics at {', '.join(wired)}")
    return worst_slack(output, "max"), worst_slack(output, "min")


def logic_power(folder, mode):
    """Power at the typical corner, with the activity of the testbench's conversions in a held mode."""
    plusarg, held, alternating = MODES[mode]
    folder = Path(folder) / mode
    folder.mkdir(exist_ok=True)
    dump = folder / "activity_dump.v"
    dump.write_text(DUMP)
    passed, failed, unknowns, output = routed_gate_level(folder, [dump], [plusarg])
    if failed or unknowns:
        raise BenchError("the routed netlist failed its testbench:\n" + output[-2000:])
    if held not in output:
        raise BenchError(f"the activity run did not hold the mode pins in the {mode} mode")
    zero, one = polarities(output)
    if zero == 0 or (one > 0) != alternating:
        raise BenchError(f"the activity run in the {mode} mode converted {zero} codes of pol = 0 and {one} of pol = 1")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise BenchError("the activity run wrote no VCD")
    script = design(TYPICAL) + f"""read_vcd -scope sar_logic_tb/dut {{{vcd}}}
report_activity_annotation
report_power -digits 4
"""
    output = run_sta(folder, "sta_power", script)
    if missing := unannotated_activity(output):
        raise BenchError(f"{missing} pins have no activity from the VCD")
    return power_nw(output)


def main():
    drc = built(f"reports/{ROUTED}/5_route_drc.rpt").read_text()
    metrics = built(f"logs/{ROUTED}/5_2_route.json").read_text()
    violations = route_violations(drc, metrics)

    with tempfile.TemporaryDirectory() as scratch:
        folder = os.environ.get("SIGNOFF_DIR") or scratch
        slacks = {corner: time_corner(folder, corner) for corner in CORNERS}
        power = {mode: logic_power(folder, mode) for mode in MODES}

    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_over_corners({corner: pair[0] for corner, pair in slacks.items()}):.3f}")
    print(f"hold_slack_ns = {worst_over_corners({corner: pair[1] for corner, pair in slacks.items()}):.3f}")
    print(f"logic_power_nw = {power['base']:.3f}")
    print(f"logic_power_cds_nw = {power['cds']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow: {error}")
