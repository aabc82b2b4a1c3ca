from jackdaw import logic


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
