# Trim yield bench tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim_yield  # noqa: E402
from model import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL_WEIGHTS = [-1.0, -2.0, -4.0, -8.0, -16.0, -32.0]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def planned_cycles():
    return trim_yield.control_script()[1]


def printed_figures(text, capsys):
    rows = trim_yield.parse_log(text, planned_cycles())
    trim_yield.figures(rows)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


class Chain:
    """A clocked chain with a known offset, bit weights and trip points, as the deck would log it."""

    def __init__(self, offset_mv, weights_mv, trip_straight_mv, trip_crossed_mv, gain=0.03):
        self.offset_mv = offset_mv
        self.weights_mv = weights_mv
        self.trips = {False: trip_straight_mv, True: trip_crossed_mv}
        self.gain = gain
        self.lines = []

    def held_mv(self, code, source):
        return trim.held_output(code, self.offset_mv, self.weights_mv) + self.gain * source * 1e3

    def cycle(self, label, code, source=0.0, short=0, enable=0, swap=0):
        held = self.held_mv(code, source)
        decision = int(held < self.trips[True] if swap else held > self.trips[False]) if enable else 1
        index = len(self.lines)
        time = trim_yield.FIRST_EDGE + trim_yield.PERIOD * (index + 1)
        self.lines.append(f"trim_cycle {label} {index} {time:.6g} {code} {source:.6g} {short} {enable} "
                          f"{swap} {held * 1e-3:.9g} {decision}")
        return decision

    def search(self, crossed):
        prefix = "crossed" if crossed else "straight"
        warm = trim_yield.CROSSED_WARM_CYCLES if crossed else trim_yield.STRAIGHT_WARM_CYCLES
        for _ in range(warm):
            self.cycle(f"{prefix}_warm", 32, short=1, enable=1, swap=int(crossed))
        code = trial = 32
        while trial:
            decision = self.cycle(f"{prefix}_search", code, short=1, enable=1, swap=int(crossed))
            if decision == int(crossed):
                code -= trial
            trial >>= 1
            code += trial
        lower, upper = -trim_yield.FINE_RANGE, trim_yield.FINE_RANGE
        for _ in range(trim_yield.FINE_STEPS):
            source = (lower + upper) / 2
            decision = self.cycle(f"{prefix}_fine", code, source, short=1, enable=1, swap=int(crossed))
            if decision != int(crossed):
                upper = source
            else:
                lower = source
        return code

    def log(self):
        for _ in range(trim_yield.NORMAL_WARM_CYCLES):
            self.cycle("warm", 32)
        self.cycle("offset", 32)
        for code in trim_yield.weight_codes():
            self.cycle("weight", code)
        for source in (0, trim_yield.GAIN_SOURCE, -trim_yield.GAIN_SOURCE):
            self.cycle("gain", 32, source, short=1)
        search_a = self.search(crossed=False)
        search_b = self.search(crossed=True)
        for _ in range(trim_yield.NORMAL_WARM_CYCLES):
            self.cycle("check", (search_a + search_b + 1) >> 1)
        return "Note: ngspice chatter\n" + "\n".join(self.lines) + "\n"


# plan

def test_plan_steps_one_cycle_per_clock_edge():
    lines, cycles = trim_yield.control_script()
    stops = [line for line in lines if line.startswith("stop when time")]
    assert cycles == 47
    assert len(stops) == cycles
    assert stops[0] == "stop when time = 6e-09"
    assert stops[-1] == "stop when time = 2.36e-07"
    assert lines[0] == "set num_threads=1"


def test_weight_codes_flip_one_bit_of_mid_code():
    assert trim_yield.weight_codes() == [33, 34, 36, 40, 48, 0]


# known chains

def test_known_chain_gives_its_figures(capsys):
    chain = Chain(5.3, IDEAL_WEIGHTS, 2.37, -2.2)
    figures = printed_figures(chain.log(), capsys)
    assert figures["offset_mv"] == pytest.approx(5.3, abs=1e-6)
    assert [figures[f"weight{bit}_mv"] for bit in range(6)] == pytest.approx(IDEAL_WEIGHTS, abs=1e-6)
    assert figures["shorted_gain"] == pytest.approx(0.03, rel=1e-4)
    assert figures["trip_straight_mv"] == pytest.approx(2.37, abs=0.035)
    assert figures["trip_crossed_mv"] == pytest.approx(-2.2, abs=0.035)
    assert (figures["chain_search_a"], figures["search_a"]) == (34, 34)
    assert (figures["chain_search_b"], figures["search_b"]) == (39, 39)
    assert figures["code"] == 37
    assert figures["residual_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["within"] == 1


def test_unequal_weights_in_both_orders(capsys):
    heavy_msb = printed_figures(Chain(-2.5, IDEAL_WEIGHTS[:5] + [-36.0], 0.4, -0.4).log(), capsys)
    heavy_lsb = printed_figures(Chain(-2.5, [-3.0] + IDEAL_WEIGHTS[1:], 0.4, -0.4).log(), capsys)
    assert heavy_msb["weight5_mv"] == pytest.approx(-36.0, abs=1e-6)
    assert heavy_lsb["weight0_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert (heavy_msb["code"], heavy_msb["within"]) == (31, 0)
    assert heavy_msb["residual_mv"] == pytest.approx(2.5, abs=1e-6)
    assert (heavy_lsb["code"], heavy_lsb["within"]) == (28, 1)
    assert heavy_lsb["residual_mv"] == pytest.approx(1.5, abs=1e-6)


def test_trip_beyond_the_rail_stands_at_the_range_end(capsys):
    figures = printed_figures(Chain(40.0, IDEAL_WEIGHTS, 0.0, 0.0).log(), capsys)
    assert figures["chain_search_a"] == 63
    assert figures["trip_straight_mv"] == pytest.approx(9.0 - 0.03 * 127, abs=1e-6)
    assert figures["within"] == 0


# ngspice log of slow_cold sample 1

def test_ngspice_log_gives_known_figures(capsys):
    figures = printed_figures(read_case("trim_yield_slow_cold.log"), capsys)
    weights = [-3.82224 + 3.01892, -4.70905 + 3.01892, -6.71428 + 3.01892, -10.2374 + 3.01892,
               -17.3997 + 3.01892, -(27.2263 + 3.01892)]
    gain = (0.878072 + 6.91659) / 256
    held_34 = -3.01892 + weights[1]
    held_26 = -3.01892 + weights[1] + weights[3] + weights[4] - weights[5]
    assert figures["offset_mv"] == pytest.approx(-3.01892, abs=1e-5)
    assert [figures[f"weight{bit}_mv"] for bit in range(6)] == pytest.approx(weights, abs=1e-4)
    assert figures["shorted_gain"] == pytest.approx(gain, rel=1e-4)
    assert figures["trip_straight_mv"] == pytest.approx(held_34 - gain, abs=1e-4)
    assert figures["trip_crossed_mv"] == pytest.approx(held_26 - gain, abs=1e-4)
    assert (figures["search_a"], figures["search_b"], figures["code"]) == (34, 26, 30)
    assert figures["residual_mv"] == pytest.approx(held_26 + weights[2], abs=1e-4)
    assert figures["chain_residual_mv"] == pytest.approx(0.233003, abs=1e-6)
    assert figures["within"] == 1


# missing or garbled output

def test_empty_log_fails():
    with pytest.raises(trim_yield.BenchError):
        trim_yield.parse_log("", planned_cycles())


def test_truncated_log_fails():
    lines = read_case("trim_yield_slow_cold.log").splitlines()
    last = max(number for number, line in enumerate(lines) if line.startswith("trim_cycle"))
    with pytest.raises(trim_yield.BenchError, match="46 cycles"):
        trim_yield.parse_log("\n".join(lines[:last]), planned_cycles())


@pytest.mark.parametrize("old, new", [
    ("offset 2 1.6E-08 32 0 0 0 0 -0.00301892 1", "offset 2 1.6E-08 32 0 0 0 0 -0.0030l892 1"),
    ("offset 2 1.6E-08 32 0 0 0 0 -0.00301892 1", "offset 2 1.6E-08 32 0 0 0 0 nan 1"),
    ("offset 2 1.6E-08 32 0 0 0 0 -0.00301892 1", "offset 2 1.6E-08 32 0 0 0 -0.00301892 1"),
    ("offset 2 1.6E-08", "offset 2 1.7E-08"),
    ("offset 2 1.6E-08", "offset 3 1.6E-08"),
    ("trim_cycle offset", "trim_cycle offsets"),
    ("weight 8 4.6E-08 0 ", "weight 8 4.6E-08 64 "),
    ("weight 8 4.6E-08 0 ", "weight 8 4.6E-08 16 "),
    ("gain 9 5.1E-08 32 0 1 0 0", "gain 9 5.1E-08 32 0 2 0 0"),
])
def test_garbled_line_fails(old, new):
    text = read_case("trim_yield_slow_cold.log")
    assert old in text
    with pytest.raises(trim_yield.BenchError):
        rows = trim_yield.parse_log(text.replace(old, new), planned_cycles())
        trim_yield.figures(rows)


@pytest.mark.parametrize("message", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node xdut.cinp",
    "Error: no such vector held",
    "run simulation(s) aborted",
])
def test_ngspice_failure_fails(message):
    text = read_case("trim_yield_slow_cold.log") + message + "\n"
    with pytest.raises(trim_yield.BenchError):
        trim_yield.parse_log(text, planned_cycles())


def test_decision_against_the_search_fails():
    text = read_case("trim_yield_slow_cold.log")
    old = "straight_search 16 8.6E-08 48 0 1 1 0 -0.0160738 0"
    assert old in text
    rows = trim_yield.parse_log(text.replace(old, old[:-1] + "1"), planned_cycles())
    with pytest.raises(trim_yield.BenchError, match="expected"):
        trim_yield.figures(rows)


def test_fine_decisions_against_the_source_fail():
    text = read_case("trim_yield_slow_cold.log")
    old = "straight_fine 22 1.16E-07 34 -0.064 1 1 0 -0.00678518 0"
    assert old in text
    rows = trim_yield.parse_log(text.replace(old, old[:-1] + "1"), planned_cycles())
    with pytest.raises(trim_yield.BenchError, match="do not follow"):
        trim_yield.figures(rows)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_yield.main() == 1
    assert "must be set" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert trim_yield.main() == 1
    assert "no such file" in capsys.readouterr().err
