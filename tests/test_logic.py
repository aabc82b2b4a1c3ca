import re
import shutil
import subprocess

import pytest

from jackdaw import flow, logic


def assert_clean(result):
    passed, failed, unknowns, output = result
    assert failed == 0 and unknowns == 0, output
    assert "FAIL" not in output, output


def test_rtl(tmp_path):
    assert_clean(logic.run_bench(tmp_path, [logic.BENCH, logic.RTL]))


def test_gate_level(tmp_path):
    assert_clean(logic.gate_level(tmp_path))


def test_routed_gate_level(tmp_path):
    assert_clean(logic.routed_gate_level(tmp_path))


def test_base_mode_holds_the_mode_pins(tmp_path):
    result = logic.run_bench(tmp_path, [logic.BENCH, logic.RTL], plusargs=["+base_mode"])
    assert_clean(result)
    assert "mode pins held at fsr = 00, trim = 1000 and cds = 0" in result[3]
    assert "fsr taken" not in result[3]
    assert flow.polarities(result[3]) == (10, 0)


def test_cds_mode_alternates(tmp_path):
    result = logic.run_bench(tmp_path, [logic.BENCH, logic.RTL], plusargs=["+cds_mode"])
    assert_clean(result)
    assert "mode pins held at fsr = 00, trim = 1000 and cds = 1" in result[3]
    assert "fsr taken" not in result[3]
    assert flow.polarities(result[3]) == (7, 3)


def test_every_mode_is_taken(tmp_path):
    output = logic.run_bench(tmp_path, [logic.BENCH, logic.RTL])[3]
    taken = re.search(r"fsr taken at a sample start: 00 (\d+), 01 (\d+), 10 (\d+), 11 (\d+) times", output)
    assert taken and all(int(count) > 0 for count in taken.groups()), output
    scrambled = re.search(r"scrambled pins: (\d+) codes of pol = 0, (\d+) of pol = 1; "
                          r"CDS left (\d+) times after pol = 0, (\d+) after pol = 1", output)
    assert scrambled and all(int(count) > 0 for count in scrambled.groups()), output


def rtl_copy(folder):
    copy = folder / "rtl/sar_logic.sv"
    copy.parent.mkdir()
    shutil.copy(logic.RTL, copy)
    return copy


def test_uninverted_comparator_fails_the_bench(tmp_path):
    copy = rtl_copy(tmp_path)
    source = copy.read_text()
    assert source.count("(comp ^ polarity)") == 1
    copy.write_text(source.replace("(comp ^ polarity)", "comp"))
    passed, failed, unknowns, output = logic.run_bench(tmp_path, [logic.BENCH, copy])
    assert failed > 0 and unknowns == 0, output
    assert re.search(r"FAIL .* gave code \d+, expected", output), output


@pytest.mark.parametrize("fault", ["sample_release_on_rising_edge", "mode_pins_to_core"])
def test_planted_faults_fail_the_bench(tmp_path, fault):
    copy = rtl_copy(tmp_path)
    patch = (logic.ROOT / f"tests/faults/{fault}.patch").read_text()
    subprocess.run(["patch", "-p1", "--quiet"], input=patch, text=True, cwd=tmp_path, check=True)
    passed, failed, unknowns, output = logic.run_bench(tmp_path, [logic.BENCH, copy])
    assert failed > 0 and unknowns == 0, output
