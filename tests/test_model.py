import math
import random
from pathlib import Path

import pytest

from jackdaw import codes, conversion, model, ngspice

CASES = Path(__file__).parent / "cases"
UNIT = 64e-15
VREF = 1.8
POINTS = 16


def ideal(noise=0.0, doubled=None, temperature=27.0):
    """A converter with exact binary weights, no leakage and no offset."""
    units = {"b9": 16, "b8": 8, "b7": 4, "b6": 2, "b5": 1, "b4": 0.5, "b3": 0.25, "b2": 0.125, "b1": 0.0625, "b0": 0.03125}
    weight = {plate: count * UNIT for plate, count in units.items()}
    if doubled:
        weight[doubled] *= 2
    weight["drvs"], weight["drvr"] = 1.9e-12, 1.6e-12
    weight.update(t2=4 * UNIT, t1=2 * UNIT, t0=UNIT, tn=UNIT)
    y_gain = {plate: 0.0 for plate in model.ON_Y}
    array = model.Array(weight, y_gain, c_x=7e-12, c_z=6e-12, c_xz=0.0, y_from_x=0.0)
    leakage = model.Leakage([0.0, VREF], [0.0, 0.0], 0.0)
    return model.Converter(array, leakage, model.Comparator(0.0, 0.0, noise), VREF, VREF / 2, temperature)


def lsb_at_x(converter):
    return converter.array.lsb_charge(VREF) / converter.capacitance_x(260)


# linearity

def test_perfect_array_has_no_inl_or_dnl_beyond_the_ramp_resolution():
    _, record = model.ramp(ideal(), POINTS)
    inl, dnl = model.linearity(record)
    assert abs(codes.worst(list(inl.values()))) <= 1 / POINTS + 1e-9
    assert abs(codes.worst(list(dnl.values()))) <= 1 / POINTS + 1e-9


def test_doubled_bit_weight_raises_inl_past_one_lsb():
    _, record = model.ramp(ideal(doubled="b3"), POINTS)
    inl, dnl = model.linearity(record)
    assert abs(codes.worst(list(inl.values()))) > 1
    assert abs(codes.worst(list(dnl.values()))) > 0.75


def test_missing_code_reads_as_dnl_of_minus_one():
    record = [10] * 4 + [11] * 4 + [13] * 8 + [14] * 4 + [15] * 4
    _, dnl = model.linearity(record)
    assert dnl[12] == pytest.approx(-1)
    assert dnl[13] == pytest.approx(1)


def test_record_with_too_few_codes_fails():
    with pytest.raises(ValueError):
        model.linearity([5, 5, 6, 6])


@pytest.mark.parametrize("values, expected", [([0.3, -0.8], -0.8), ([-0.8, 0.3], -0.8), ([0.2, 0.9], 0.9), ([0.9, 0.2], 0.9)])
def test_worst_value_is_picked_in_either_order(values, expected):
    assert codes.worst(values) == expected


@pytest.mark.parametrize("predicted, simulated", [([124, 260, 398], [124, 261, 396]), ([124, 261, 396], [124, 260, 398])])
def test_agreement_is_the_largest_difference_in_either_order(predicted, simulated):
    assert conversion.agreement(predicted, simulated) == 2


def test_agreement_needs_a_code_at_each_pressure():
    with pytest.raises(ValueError):
        conversion.agreement([124, 260], [124, 260, 396])


# noise

def test_noiseless_converter_shows_quantization_alone():
    converter = ideal(temperature=-273.15)
    pressures, clean = model.ramp(converter, POINTS)
    noisy = [converter.convert(pressure, random.Random(index)) for index, pressure in enumerate(pressures)]
    assert model.code_noise(clean, noisy) == pytest.approx(1 / math.sqrt(12), rel=0.01)


def test_known_noise_gives_its_code_noise():
    sigma_lsb = 0.5
    converter = ideal(temperature=-273.15)
    converter.comparator.noise = sigma_lsb * lsb_at_x(converter)
    pressures, clean = model.ramp(converter, POINTS)
    noisy = [converter.convert(pressure, random.Random(index)) for index, pressure in enumerate(pressures)]
    expected = math.sqrt(1 / 12 + sigma_lsb ** 2)
    assert model.code_noise(clean, noisy) == pytest.approx(expected, rel=0.1)


def test_white_noise_through_the_integrator():
    density, window = 20e-9, 10e-9
    frequencies = [10 ** (exponent / 20) for exponent in range(0, 201)]
    estimate = model.integrated_noise(frequencies, [density] * len(frequencies), window)
    assert estimate == pytest.approx(density / math.sqrt(2 * window), rel=0.02)


def test_records_of_unequal_length_fail():
    with pytest.raises(ValueError):
        model.code_noise([1, 2, 3], [1, 2])


# correlated double sampling

MID_CODE_MMHG = (20.5, 150.5, 280.5, 410.5, 500.5)


def noisy_ramps(converter):
    """Noiseless and noisy records of one ramp in each polarity, each conversion with its own draw."""
    pressures, clean = model.ramp(converter, POINTS)
    noisy = [converter.convert(pressure, random.Random(index)) for index, pressure in enumerate(pressures)]
    mirrored = [converter.convert(pressure, polarity=1) for pressure in pressures]
    mirrored_noisy = [converter.convert(pressure, random.Random(f"{index}:1"), 1) for index, pressure in enumerate(pressures)]
    return (clean, noisy), (mirrored, mirrored_noisy)


def test_both_polarities_of_an_exact_converter_give_the_same_code():
    converter = ideal()
    for trim in (0, 8, 13):
        trimmed = model.replace(converter, trim=trim)
        assert [trimmed.convert(pressure, polarity=1) for pressure in MID_CODE_MMHG] == \
            [trimmed.convert(pressure) for pressure in MID_CODE_MMHG]


@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_offset_moves_the_two_polarities_apart_by_the_same_amount(offset_lsb):
    exact = ideal()
    converter = ideal()
    converter.comparator.offset = offset_lsb * lsb_at_x(converter)
    code = exact.convert(280.5)
    assert converter.convert(280.5) == code - offset_lsb
    assert converter.convert(280.5, polarity=1) == code + offset_lsb
    assert converter.pair_mean(280.5) == code


def test_pol_1_swings_x_and_y_to_the_mirrored_side():
    converter = model.replace(ideal(), trim=13)
    converter.array.y_gain = {plate: 0.01 * rank for rank, plate in enumerate(model.ON_Y, 1)}
    converter.array.y_from_x = 0.03
    step_x, step_y = converter.steps(200, 0b01101_01101)
    assert step_x != 0 and step_y != 0
    assert converter.steps(200, 0b01101_01101, 1) == pytest.approx((-step_x, -step_y), abs=1e-12)


def test_leakage_is_taken_at_each_polarity_own_levels():
    # odd about VCM, so the mirrored levels of pol = 1 leak the mirrored charge and both codes move alike
    exact = ideal()
    converter = ideal()
    converter.leakage = model.Leakage([0.0, VREF / 2, VREF], [-1e-10, 0.0, 1e-10], 0.0)
    moved = [converter.convert(pressure) for pressure in MID_CODE_MMHG]
    assert moved != [exact.convert(pressure) for pressure in MID_CODE_MMHG]
    assert [converter.convert(pressure, polarity=1) for pressure in MID_CODE_MMHG] == moved


def test_residue_of_pol_1_matches_pol_0_for_an_exact_array():
    converter = ideal()
    for pressure in MID_CODE_MMHG:
        assert converter.residue_lsb(pressure, 1) == pytest.approx(converter.residue_lsb(pressure), abs=1e-9)
        assert 0 < converter.residue_lsb(pressure, 1) < 1


def test_polarity_other_than_0_or_1_fails():
    with pytest.raises(ValueError):
        ideal().convert(100, polarity=2)


def test_pair_means_of_a_noiseless_converter_show_quantization_alone():
    first, second = noisy_ramps(ideal(temperature=-273.15))
    assert model.pair_code_noise(first, second) == pytest.approx(1 / math.sqrt(12), rel=0.01)


def test_pair_means_of_codes_half_an_lsb_apart_quantize_in_half_steps():
    converter = ideal(temperature=-273.15)
    converter.comparator.offset = 0.25 * lsb_at_x(converter)
    first, second = noisy_ramps(converter)
    assert model.pair_code_noise(first, second) == pytest.approx(1 / math.sqrt(48), rel=0.03)


def test_pair_means_halve_the_noise_power():
    sigma_lsb = 0.5
    converter = ideal(temperature=-273.15)
    converter.comparator.noise = sigma_lsb * lsb_at_x(converter)
    first, second = noisy_ramps(converter)
    assert model.pair_code_noise(first, second) == pytest.approx(math.sqrt((1 / 12 + sigma_lsb ** 2) / 2), rel=0.1)


@pytest.mark.parametrize("first, second", [(([1, 2, 3], [1, 2, 3]), ([1, 2], [1, 2])),
                                           (([1, 2, 3], [1, 2, 3]), ([1, 2, 3], [1, 2]))])
def test_pair_records_of_unequal_length_fail(first, second):
    with pytest.raises(ValueError):
        model.pair_code_noise(first, second)
    with pytest.raises(ValueError):
        model.pair_code_noise(second, first)


# simulator output

def test_complete_block_log_gives_the_array():
    array = model.read_blocks((CASES / "model_blocks_ok.log").read_text())
    assert array.weight["b9"] / array.weight["b5"] == pytest.approx(16, rel=0.01)
    assert array.c_x == pytest.approx(6.887e-12, rel=1e-3)


@pytest.mark.parametrize("case", ["model_blocks_truncated.log", "model_blocks_garbled.log"])
def test_cut_or_garbled_block_log_fails(case):
    with pytest.raises(ngspice.SimulationError):
        model.read_blocks((CASES / case).read_text())


def test_complete_trip_log_gives_the_comparator():
    trip = model.read_trip((CASES / "model_trip_ok.log").read_text())
    assert trip["integration_ns"] == pytest.approx(8.525)


@pytest.mark.parametrize("case", ["model_trip_truncated.log", "model_trip_negative.log"])
def test_cut_or_impossible_trip_log_fails(case):
    with pytest.raises(ngspice.SimulationError):
        model.read_trip((CASES / case).read_text())


def test_block_deck_sweeps_the_temperatures_only_when_asked():
    nominal = model.blocks_deck("header.spice", "cells.spice", 1.8)
    sampled = model.blocks_deck("header.spice", "cells.spice", 1.8, temperatures=())
    assert "foreach temperature 0 27 40 50 60 70" in nominal
    assert "foreach temperature" not in sampled and "wrdata leakage.txt" in sampled
    assert sampled.rstrip().endswith(".endc\n.end")


def test_noise_spectrum_is_read():
    estimate = model.noise_from(CASES / "model_noise_ok.txt", 8.5e-9)
    assert 0 < estimate < 1e-3


def test_cut_noise_spectrum_fails():
    with pytest.raises(ngspice.SimulationError):
        model.noise_from(CASES / "model_noise_truncated.txt", 8.5e-9)


def test_residue_lies_within_the_code_for_an_exact_array():
    converter = ideal()
    for pressure in (0, 130, 260, 390, 520):
        assert -1e-9 <= converter.residue_lsb(pressure) <= 1 + 1e-9


# ranges and trim

@pytest.mark.parametrize("trim, expected", [
    (8, {"t2": None, "t1": None, "t0": None, "tn": None}),
    (15, {"t2": "drvs", "t1": "drvs", "t0": "drvs", "tn": None}),
    (9, {"t2": None, "t1": None, "t0": "drvs", "tn": None}),
    (7, {"t2": None, "t1": None, "t0": None, "tn": "drvr"}),
    (0, {"t2": "drvr", "t1": "drvr", "t0": "drvr", "tn": "drvr"}),
    (4, {"t2": None, "t1": "drvr", "t0": "drvr", "tn": "drvr"}),
])
def test_trim_plates_follow_the_offset_binary_code(trim, expected):
    assert model.trim_plates(trim) == expected


@pytest.mark.parametrize("trim", [-1, 16])
def test_trim_outside_four_bits_fails(trim):
    with pytest.raises(ValueError):
        model.trim_plates(trim)


@pytest.mark.parametrize("fsr, step", [(0, 32), (model.FINE, 64), (model.COARSE, 16)])
def test_one_trim_step_moves_the_code_by_one_unit_of_drive(fsr, step):
    converter = model.replace(ideal(), fsr=fsr)
    middle = converter.convert(100)
    assert model.replace(converter, trim=9).convert(100) - middle == pytest.approx(step, abs=1)
    assert model.replace(converter, trim=6).convert(100) - middle == pytest.approx(-2 * step, abs=1)


def test_fine_range_doubles_the_codes_of_a_span_and_coarse_halves_them():
    base = ideal()
    span = base.convert(200) - base.convert(100)
    assert model.replace(base, fsr=model.FINE).convert(200) - model.replace(base, fsr=model.FINE).convert(100) == pytest.approx(2 * span, abs=1)
    assert model.replace(base, fsr=model.COARSE).convert(200) - model.replace(base, fsr=model.COARSE).convert(100) == pytest.approx(span / 2, abs=1)


def test_nearest_trim_brings_the_code_to_its_target():
    converter = model.replace(ideal(), fsr=model.FINE)
    trim = model.nearest_trim(converter, 220)
    assert abs(model.replace(converter, trim=trim).convert(0) - 220) <= 32


# trim search of the range benches

def fake_run(slope, offset, calls):
    def run(trim):
        calls.append(trim)
        return offset + slope * (trim - 8), {}
    return run


def test_trim_search_finds_the_trim_nearest_the_target():
    calls = []
    trim, trials = conversion.search_trim(fake_run(64, 100, calls), conversion.MODES["fine"])
    assert trim == 10 and trials[10][0] == 228
    assert len(calls) <= conversion.TRIM_TRIALS


def test_trim_search_takes_a_real_step_that_differs_from_the_nominal_one():
    calls = []
    trim, trials = conversion.search_trim(fake_run(40, 500, calls), conversion.MODES["fine"])
    assert trim == 1 and trials[1][0] == 220
    assert len(calls) == len(set(calls)) <= conversion.TRIM_TRIALS


@pytest.mark.parametrize("code, expected", [(5000, 0), (-5000, 15)])
def test_next_trim_stays_within_four_bits(code, expected):
    assert conversion.next_trim(8, code, conversion.MODES["coarse"]) == expected


# transitions at the carries

def test_bisection_finds_a_known_transition():
    from jackdaw import carries
    found = carries.bisect(lambda pressure: int(pressure * 2), 7, 2.0, 5.0, 30)
    assert found == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("low, high", [(3.6, 5.0), (2.0, 3.4)])
def test_bisection_fails_on_a_bracket_without_the_transition(low, high):
    from jackdaw import carries
    with pytest.raises(ValueError):
        carries.bisect(lambda pressure: int(pressure * 2), 7, low, high, 30)


# mismatch samples

@pytest.mark.parametrize("header, expected", [(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n", True),
                                              (".param MC_PR_SWITCH=0\n.param MC_MM_SWITCH=0\n", False)])
def test_header_tells_a_mismatch_sample(header, expected):
    assert model.mismatch_drawn(header) is expected


@pytest.mark.parametrize("header", ["", ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=0\n"])
def test_header_without_one_mismatch_switch_fails(header):
    with pytest.raises(ngspice.SimulationError):
        model.mismatch_drawn(header)
