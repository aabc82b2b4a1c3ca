import pytest

from jackdaw import codes


def test_bits_read_most_significant_first():
    assert codes.code_from_bits([1.8, 0, 0, 0, 0, 0, 0, 0, 0, 1.8], 1.8) == 513


def test_bit_between_rails_fails():
    with pytest.raises(ValueError):
        codes.code_from_bits([1.8, 0.9, 0], 1.8)


def test_straight_codes_have_no_error():
    assert codes.fit_errors([0, 130, 260, 390, 520], [166, 309, 453, 596, 740]) == pytest.approx([0, -0.5, 0, -0.5, 0])


def test_bowed_code_gives_its_own_error_and_sign():
    errors = codes.fit_errors([0, 130, 260, 390, 520], [100, 200, 302, 400, 500])
    assert errors == pytest.approx([0, 0, 2, 0, 0])
    errors = codes.fit_errors([0, 130, 260, 390, 520], [100, 200, 298, 400, 500])
    assert errors == pytest.approx([0, 0, -2, 0, 0])


def test_gain_error_alone_is_removed_by_the_fit():
    assert codes.fit_errors([0, 260, 520], [100, 400, 700]) == pytest.approx([0, 0, 0])
    assert codes.fit_errors([0, 260, 520], [100, 200, 300]) == pytest.approx([0, 0, 0])


def test_fit_is_through_the_end_points_whatever_their_order():
    assert codes.fit_errors([520, 260, 0], [700, 401, 100]) == pytest.approx([0, 1, 0])


def test_fit_without_gain_fails():
    with pytest.raises(ValueError):
        codes.fit_errors([0, 260, 520], [300, 300, 300])
    with pytest.raises(ValueError):
        codes.fit_errors([0, 520], [100, 700])


@pytest.mark.parametrize("errors", [[0.2, -1.5, 0.9], [0.9, -1.5, 0.2]])
def test_worst_error_keeps_its_sign_in_either_order(errors):
    assert codes.worst(errors) == -1.5


@pytest.mark.parametrize("errors", [[0.3, 1.1], [1.1, 0.3]])
def test_worst_error_picks_the_larger(errors):
    assert codes.worst(errors) == 1.1
