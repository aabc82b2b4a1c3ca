import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/logic/sar_logic_tb.sv", ROOT / "rtl/sar_logic.sv"]


def test_sar_logic_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    image = tmp_path / "sar_logic_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)

    assert run.returncode == 0, output
    assert summary is not None, output
    assert int(summary.group(2)) == 0, output
    assert int(summary.group(1)) > 0, output
    assert "FAIL" not in output, output
