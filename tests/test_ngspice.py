from pathlib import Path

import pytest

from jackdaw import codes, conversion, ngspice

CASES = Path(__file__).parent / "cases"
NAMES = conversion.BITS + ["valid", "y_min", "y_max", "x_min", "x_max"]


def test_complete_log_gives_every_value_and_the_code():
    found = ngspice.values((CASES / "conversion_ok.log").read_text(), NAMES)
    assert codes.code_from_bits([found[name] for name in conversion.BITS], 1.8) == 0b1011001010
    assert found["y_max"] == pytest.approx(1.13)


@pytest.mark.parametrize("case", ["conversion_truncated.log", "conversion_garbled.log"])
def test_cut_or_garbled_log_fails(case):
    with pytest.raises(ngspice.SimulationError):
        ngspice.values((CASES / case).read_text(), NAMES)


def test_error_line_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check((CASES / "conversion_error.log").read_text())


def test_failed_measure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check("meas tran y_min min v(y) from=1 to=2 failed!\n")


def test_value_printed_twice_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("a = 1\na = 2\n", ["a"])


def test_table_reads_columns(tmp_path):
    path = tmp_path / "data"
    path.write_text(" 0 1 2\n 1e-3 3 4\n")
    assert ngspice.table(path, 2) == [[0, 1e-3], [1, 3], [2, 4]]


@pytest.mark.parametrize("text", [" 0 1 2\n 1e-3 3\n", " 0 1 2\n", " 0 1 2\n 1e-3 3 x\n", " 1 1 2\n 0 3 4\n", ""])
def test_table_short_row_or_garbage_fails(tmp_path, text):
    path = tmp_path / "data"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(path, 2)
