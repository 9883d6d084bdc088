# Trim search model tests

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import trim  # noqa: E402

# 1 mV a unit, bit 0 first, negative because a set bit lowers outp - outn
IDEAL_WEIGHTS = [-1.0, -2.0, -4.0, -8.0, -16.0, -32.0]


# held output

def test_held_output_at_mid_code_is_the_offset():
    assert trim.held_output(32, 4.2, IDEAL_WEIGHTS) == pytest.approx(4.2)


def test_held_output_follows_the_code():
    assert trim.held_output(37, 4.2, IDEAL_WEIGHTS) == pytest.approx(-0.8)
    assert trim.held_output(0, 4.2, IDEAL_WEIGHTS) == pytest.approx(36.2)
    assert trim.held_output(63, 4.2, IDEAL_WEIGHTS) == pytest.approx(-26.8)


def test_held_output_rejects_a_code_off_the_range():
    with pytest.raises(ValueError):
        trim.held_output(64, 0.0, IDEAL_WEIGHTS)


# searches with ideal weights

@pytest.mark.parametrize("offset_mv, code, residual_mv", [
    (5.3, 37, 0.3),
    (-10.6, 21, 0.4),
    (0.2, 32, 0.2),
    (-0.2, 31, 0.8),
])
def test_ideal_weights_give_the_known_code(offset_mv, code, residual_mv):
    result = trim.trim(offset_mv, IDEAL_WEIGHTS, 0.0, 0.0)
    assert (result.search_a, result.search_b, result.code) == (code, code, code)
    assert result.residual_mv == pytest.approx(residual_mv)
    assert result.within == 1


def test_offset_beyond_the_range_stops_at_the_rail():
    high = trim.trim(40.0, IDEAL_WEIGHTS, 0.0, 0.0)
    low = trim.trim(-40.0, IDEAL_WEIGHTS, 0.0, 0.0)
    assert (high.code, high.residual_mv, high.within) == (63, pytest.approx(9.0), 0)
    assert (low.code, low.residual_mv, low.within) == (0, pytest.approx(-8.0), 0)


# comparator trip point

def test_trip_point_cancels_in_the_mean():
    result = trim.trim(5.3, IDEAL_WEIGHTS, 3.0, -3.0)
    assert (result.search_a, result.search_b, result.code) == (34, 40, 37)
    assert result.residual_mv == pytest.approx(0.3)


def test_trip_point_of_the_other_sign_cancels():
    result = trim.trim(5.3, IDEAL_WEIGHTS, -3.0, 3.0)
    assert (result.search_a, result.search_b, result.code) == (40, 34, 37)
    assert result.residual_mv == pytest.approx(0.3)


def test_mean_rounds_up():
    result = trim.trim(5.3, IDEAL_WEIGHTS, 0.5, 0.0)
    assert (result.search_a, result.search_b, result.code) == (36, 37, 37)


def test_crossed_search_inverts_the_decision():
    # A crossed search that kept bits on a high decision would run to a rail
    assert trim.search(5.3, IDEAL_WEIGHTS, 0.0, crossed=True) == 37
    assert trim.comparator_high(1.0, 0.0, crossed=True) is False
    assert trim.comparator_high(1.0, 0.0, crossed=False) is True


def test_residual_limit_is_inclusive():
    assert trim.trim(33.0, IDEAL_WEIGHTS, 0.0, 0.0).within == 1
    assert trim.trim(33.1, IDEAL_WEIGHTS, 0.0, 0.0).within == 0


# unequal bit weights

def test_heavy_msb_leaves_a_gap_below_mid_code():
    weights = IDEAL_WEIGHTS[:5] + [-36.0]
    above = trim.trim(1.5, weights, 0.0, 0.0)
    below = trim.trim(-2.5, weights, 0.0, 0.0)
    assert (above.code, above.residual_mv) == (33, pytest.approx(0.5))
    assert (below.code, below.residual_mv, below.within) == (31, pytest.approx(2.5), 0)


def test_light_msb_overlaps_below_mid_code():
    weights = IDEAL_WEIGHTS[:5] + [-28.0]
    above = trim.trim(1.5, weights, 0.0, 0.0)
    below = trim.trim(-2.2, weights, 0.0, 0.0)
    assert (above.code, above.residual_mv) == (33, pytest.approx(0.5))
    assert (below.code, below.residual_mv, below.within) == (25, pytest.approx(0.8), 1)


def test_weights_are_taken_bit_0_first():
    heavy_lsb = [-3.0] + IDEAL_WEIGHTS[1:]
    heavy_bit_4 = IDEAL_WEIGHTS[:4] + [-18.0, -32.0]
    assert trim.trim(5.3, heavy_lsb, 0.0, 0.0).code == 36
    assert trim.trim(5.3, heavy_bit_4, 0.0, 0.0).code == 37
    assert trim.trim(-5.3, heavy_bit_4, 0.0, 0.0).code == 24
    assert trim.trim(-5.3, IDEAL_WEIGHTS, 0.0, 0.0).code == 26


def test_dead_msb_cannot_trim_a_code_above_mid_code():
    weights = IDEAL_WEIGHTS[:5] + [0.0]
    result = trim.trim(-3.3, weights, 0.0, 0.0)
    assert (result.code, result.residual_mv, result.within) == (0, pytest.approx(-3.3), 0)


# missing or garbled input

@pytest.mark.parametrize("weights", [
    None,
    IDEAL_WEIGHTS[:5],
    IDEAL_WEIGHTS + [-64.0],
    IDEAL_WEIGHTS[:5] + ["-32"],
    IDEAL_WEIGHTS[:5] + [math.nan],
    IDEAL_WEIGHTS[:5] + [True],
])
def test_garbled_weights_fail(weights):
    with pytest.raises(ValueError):
        trim.trim(1.0, weights, 0.0, 0.0)


@pytest.mark.parametrize("offset_mv, trip_straight_mv, trip_crossed_mv", [
    (None, 0.0, 0.0),
    (math.nan, 0.0, 0.0),
    (1.0, math.inf, 0.0),
    (1.0, 0.0, "0.5"),
    (1.0, 0.0, None),
])
def test_garbled_figures_fail(offset_mv, trip_straight_mv, trip_crossed_mv):
    with pytest.raises(ValueError):
        trim.trim(offset_mv, IDEAL_WEIGHTS, trip_straight_mv, trip_crossed_mv)


def test_successive_approximation_follows_its_decisions():
    assert trim.successive_approximation(lambda code: True) == 63
    assert trim.successive_approximation(lambda code: False) == 0
    tried = []
    assert trim.successive_approximation(lambda code: tried.append(code) or code < 40) == 39
    assert tried == [32, 48, 40, 36, 38, 39]


# DAC figures

def test_ideal_dac_has_no_carry_dnl():
    assert trim.lsb_mv(IDEAL_WEIGHTS) == pytest.approx(1.0)
    assert trim.carry_dnl(IDEAL_WEIGHTS) == pytest.approx(0.0)


@pytest.mark.parametrize("weights, dnl", [
    (IDEAL_WEIGHTS[:5] + [-34.0], 3 * 63 / 65 - 1),
    (IDEAL_WEIGHTS[:5] + [-30.0], -1 * 63 / 61 - 1),
    ([-2.0] + IDEAL_WEIGHTS[1:], -1.0),
])
def test_carry_dnl_of_unequal_weights(weights, dnl):
    assert trim.carry_dnl(weights) == pytest.approx(dnl)


def test_carry_dnl_of_a_dac_that_does_not_move_fails():
    with pytest.raises(ValueError):
        trim.carry_dnl([0.0] * 6)


def test_range_margin_takes_the_worse_shift_and_trip():
    # range 36.2 mV down to -26.8 mV around an offset of 4.2 mV
    assert trim.range_margin(4.2, IDEAL_WEIGHTS, [1.0, -2.0], 10.0) == pytest.approx(-2.0 + 26.8 - 10.0)
    assert trim.range_margin(4.2, IDEAL_WEIGHTS, [-2.0, 1.0], -10.0) == pytest.approx(-2.0 + 26.8 - 10.0)
    assert trim.range_margin(-4.2, IDEAL_WEIGHTS, [-1.0, 2.0], 10.0) == pytest.approx(27.8 - 10.0 - 2.0)


def test_range_margin_goes_negative_beyond_a_rail():
    assert trim.range_margin(4.2, IDEAL_WEIGHTS, [30.0, 0.0], 10.0) == pytest.approx(36.2 - 10.0 - 30.0)
    assert trim.range_margin(4.2, IDEAL_WEIGHTS, [-30.0, 0.0], 0.0) < 0
