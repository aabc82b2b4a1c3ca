"""Logic bench: the self-checking Icarus testbench on the RTL, the synthesised netlist and the routed netlist."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/logic/sar_logic_tb.sv"
RTL = ROOT / "rtl/sar_logic.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MODELS = [CELLS / "verilog/primitives.v", CELLS / "verilog/sky130_fd_sc_hd.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# routed build from make flow
FLOW = ROOT / "build/flow"
FLOW_SOURCES = [RTL, ROOT / "flow/config.mk", ROOT / "flow/sar_logic.sdc", ROOT / "flow/run.sh"]
ROUTED = "sky130hd/sar_logic/base"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def require(*tools):
    if missing := [tool for tool in tools if shutil.which(tool) is None]:
        raise BenchError(f"{', '.join(missing)} is not installed")


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the bench printed {name} {len(found)} times")
    return int(found[0])


def run_bench(folder, sources, defines=(), plusargs=()):
    """Build and run the testbench; returns (passed, failed, reset unknowns) and the output."""
    require("iverilog", "vvp")
    image = Path(folder) / "sar_logic_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    summary = SUMMARY.findall(output)
    if len(summary) != 1:
        raise BenchError("the bench printed no summary line:\n" + output[-2000:])
    passed, failed = map(int, summary[0])
    if passed == 0:
        raise BenchError("the bench checked nothing")
    if failed == 0 and run.returncode != 0:
        raise BenchError(f"vvp exit code {run.returncode} with no failure counted:\n" + output[-2000:])
    return passed, failed, figure(output, "reset_unknowns"), output


def synthesise(folder):
    """The logic mapped onto sky130_fd_sc_hd, as a Verilog netlist."""
    require("yosys")
    if not LIBERTY.is_file():
        raise BenchError(f"{LIBERTY} is missing")
    netlist = Path(folder) / "sar_logic.v"
    script = (f"read_liberty -lib {LIBERTY}; read_slang {RTL}; synth -top sar_logic; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"check -assert; write_verilog -noattr {netlist}")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("yosys failed:\n" + done.stdout + done.stderr)
    return netlist


def built(name):
    """A file of the routed build, which must be newer than every source of the flow."""
    path = FLOW / name
    if not path.is_file():
        raise BenchError(f"{path} is missing, run make flow")
    stale = [source.name for source in FLOW_SOURCES if source.stat().st_mtime > path.stat().st_mtime]
    if stale:
        raise BenchError(f"{path} is older than {', '.join(stale)}, run make flow")
    return path


def gate_level(folder):
    netlist = synthesise(folder)
    # unit delays put every output change a few nanoseconds after its edge
    return run_bench(folder, [BENCH, netlist, *MODELS], GATE_DEFINES)


def routed_gate_level(folder, extra=(), plusargs=()):
    # The flow leaves its tap, fill and decap cells out of this netlist. The kit models them
    # as empty modules without ports, so a netlist that keeps them compiles as well.
    netlist = built(f"results/{ROUTED}/6_final.v")
    return run_bench(folder, [BENCH, netlist, *extra, *MODELS], GATE_DEFINES, plusargs)


def main():
    with tempfile.TemporaryDirectory() as scratch:
        results = {
            "rtl": run_bench(scratch, [BENCH, RTL]),
            "gates": gate_level(scratch),
            "routed": routed_gate_level(scratch),
        }
    for name, (passed, failed, unknowns, _) in results.items():
        print(f"{name}: {passed} checks passed, {failed} failed, {unknowns} outputs unknown after reset")
    print(f"failures = {sum(result[1] for result in results.values())}")
    print(f"reset_unknowns = {sum(result[2] for result in results.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
