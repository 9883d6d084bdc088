# Offset trim search

import math
from dataclasses import dataclass

BITS = 6
MID_CODE = 1 << (BITS - 1)
RESIDUAL_LIMIT_MV = 2.0


@dataclass(frozen=True)
class TrimResult:
    search_a: int
    search_b: int
    code: int
    residual_mv: float
    within: int


def check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return float(value)


def check_weights(weights_mv):
    if weights_mv is None or len(weights_mv) != BITS:
        raise ValueError(f"need {BITS} bit weights, got {weights_mv!r}")
    return [check_number(f"weight of bit {bit}", weight) for bit, weight in enumerate(weights_mv)]


def bit_of(code, bit):
    return (code >> bit) & 1


def held_output(code, offset_mv, weights_mv):
    """Normal-mode held outp - outn at a code, from the offset at code 32 and the bit weights.

    A weight is the change of outp - outn when its bit is set, so a working DAC has
    negative weights.
    """
    if not 0 <= code < (1 << BITS):
        raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
    return offset_mv + sum(weight * (bit_of(code, bit) - bit_of(MID_CODE, bit))
                           for bit, weight in enumerate(weights_mv))


def comparator_high(held_mv, trip_mv, crossed):
    """cmp_out as the logic sees it.

    A trip point is the normal-mode held output at which the clocked chain flips. The cross
    switch swaps the comparator inputs, so crossed cmp_out is high below its trip point.
    """
    if crossed:
        return held_mv < trip_mv
    return held_mv > trip_mv


def keeps(cmp_out, crossed):
    """Search A keeps a bit on a high decision, search B on a low one."""
    return not cmp_out if crossed else bool(cmp_out)


def successive_approximation(keep_at):
    """SAR from the MSB, as in phenda_cal. keep_at(code) says whether the trial bit stays."""
    code = MID_CODE
    trial = MID_CODE
    while trial:
        if not keep_at(code):
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


def search(offset_mv, weights_mv, trip_mv, crossed):
    """One search on a chain whose comparator flips at trip_mv."""
    return successive_approximation(lambda code: keeps(
        comparator_high(held_output(code, offset_mv, weights_mv), trip_mv, crossed), crossed))


def trim(offset_mv, weights_mv, trip_straight_mv, trip_crossed_mv, limit_mv=RESIDUAL_LIMIT_MV):
    """Both searches, the rounded mean code and the held offset left at that code."""
    offset_mv = check_number("offset", offset_mv)
    weights_mv = check_weights(weights_mv)
    trip_straight_mv = check_number("straight trip point", trip_straight_mv)
    trip_crossed_mv = check_number("crossed trip point", trip_crossed_mv)

    search_a = search(offset_mv, weights_mv, trip_straight_mv, crossed=False)
    search_b = search(offset_mv, weights_mv, trip_crossed_mv, crossed=True)
    code = (search_a + search_b + 1) >> 1
    residual_mv = held_output(code, offset_mv, weights_mv)
    within = int(abs(residual_mv) <= limit_mv)
    return TrimResult(search_a, search_b, code, residual_mv, within)


def lsb_mv(weights_mv):
    """Mean step of the held output over the full code range."""
    weights_mv = check_weights(weights_mv)
    return -sum(weights_mv) / ((1 << BITS) - 1)


def carry_dnl(weights_mv):
    """DNL of the step from code 31 to 32, in LSB of the mean step."""
    weights_mv = check_weights(weights_mv)
    step = lsb_mv(weights_mv)
    if step <= 0:
        raise ValueError(f"the DAC does not lower the held output as the code rises (LSB {step:.4g} mV)")
    return (-weights_mv[-1] + sum(weights_mv[:-1])) / step - 1


def range_margin(offset_mv, weights_mv, trips_mv, shift_mv):
    """Least distance from any trip point to an end of the trimmed range, with the offset
    moved by shift_mv either way.

    A search whose trip point lies beyond held_output(0) or held_output(63) ends on a rail.
    """
    offset_mv = check_number("offset", offset_mv)
    weights_mv = check_weights(weights_mv)
    shift_mv = abs(check_number("offset shift", shift_mv))
    top = held_output(0, offset_mv, weights_mv)
    bottom = held_output((1 << BITS) - 1, offset_mv, weights_mv)
    margins = []
    for shift in (shift_mv, -shift_mv):
        for trip in trips_mv:
            trip = check_number("trip point", trip)
            margins.append(min(top + shift - trip, trip - bottom - shift))
    return min(margins)
