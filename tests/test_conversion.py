from pathlib import Path

import pytest

from jackdaw import conversion, ngspice

CASES = Path(__file__).parent / "cases"
CDS = conversion.MODES["cds"]
NAMES = [prefix + name for prefix in conversion.PREFIXES for name in conversion.BITS + conversion.TAGS
         + [f"held_{held}" for held in conversion.HELD_FSR + conversion.HELD_TRIM]]


def record(case):
    return ngspice.values((CASES / case).read_text(), NAMES)


def test_pair_is_read_with_its_registered_mode():
    found = record("conversion_cds_ok.log")
    assert conversion.registered(found, 1.8) == (0, 8, 0, 0)
    assert conversion.registered(found, 1.8, "second_") == (0, 8, 0, 1)
    conversion.check_mode(found, 1.8, CDS, 8, 0)


@pytest.mark.parametrize("case", ["conversion_cds_trim_mismatch.log", "conversion_cds_polarity_mismatch.log"])
def test_pair_in_another_mode_than_asked_fails(case):
    with pytest.raises(ngspice.SimulationError):
        conversion.check_mode(record(case), 1.8, CDS, 8, 0)


def test_trim_other_than_the_registered_one_fails():
    with pytest.raises(ngspice.SimulationError, match="trim pins 8, not 9"):
        conversion.check_mode(record("conversion_cds_ok.log"), 1.8, CDS, 9, 0)


def test_single_conversion_must_be_pol_0():
    with pytest.raises(ngspice.SimulationError, match="polarity"):
        conversion.check_mode(record("conversion_cds_polarity_mismatch.log") | {"pol": 1.8}, 1.8, conversion.MODES["base"], 8, 0)


def test_pair_deck_reads_both_conversions_one_frame_apart():
    text = conversion.deck(260, "header", "netlist", "2u", CDS)
    assert "cds=1" in text
    first = float(text.split(".meas tran code0 find v(code0) at=")[1].split()[0])
    second = float(text.split(".meas tran second_code0 find v(code0) at=")[1].split()[0])
    assert second - first == pytest.approx(11 * conversion.PERIOD)
    assert ".meas tran second_" not in conversion.deck(260, "header", "netlist", "2u", conversion.MODES["base"])
