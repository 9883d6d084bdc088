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


# The recorded log of slow_cold sample 1 comes from a plan with one warm cycle before each search
CASE_CYCLES = 25


def planned_cycles():
    return trim_yield.control_script()[1]


def printed_figures(text, capsys, cycles=None):
    log = trim_yield.parse_log(text, planned_cycles() if cycles is None else cycles)
    trim_yield.figures(log)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


class Chain:
    """A clocked chain with a known offset, bit weights and trip points, as the deck would log it."""

    def __init__(self, offset_mv, weights_mv, trip_straight_mv, trip_crossed_mv, gain=0.03,
                 buffer_gain=0.8, pedestal_mv=0.4):
        self.offset_mv = offset_mv
        self.weights_mv = weights_mv
        self.trips = {False: trip_straight_mv, True: trip_crossed_mv}
        self.gain = gain
        self.buffer_gain = buffer_gain
        self.pedestal_mv = pedestal_mv
        self.lines = []

    def held_mv(self, code, source):
        return trim.held_output(code, self.offset_mv, self.weights_mv) + self.gain * source * 1e3

    def operating_points(self):
        for index, (label, code, short, source) in enumerate(trim_yield.operating_points()):
            gain = self.gain if short else self.buffer_gain
            output = trim.held_output(code, self.offset_mv, self.weights_mv) + self.pedestal_mv + gain * source * 1e3
            self.lines.append(f"trim_op {label} {index} {code} {short} {source:g} {output * 1e-3:.9g}")

    def cycle(self, label, code, source=0.0, short=0, enable=0, swap=0):
        held = self.held_mv(code, source)
        decision = int(held < self.trips[True] if swap else held > self.trips[False]) if enable else 1
        index = sum(line.startswith("trim_cycle") for line in self.lines)
        time = trim_yield.FIRST_EDGE + trim_yield.PERIOD * (index + 1)
        self.lines.append(f"trim_cycle {label} {index} {time:.6g} {code} {source:.9g} {short} {enable} "
                          f"{swap} {held * 1e-3:.9g} {decision}")
        return decision

    def search(self, crossed):
        prefix = "crossed" if crossed else "straight"
        for _ in range(trim_yield.SEARCH_WARM_CYCLES if crossed else trim_yield.START_WARM_CYCLES):
            self.cycle(f"{prefix}_warm", 32, short=1, enable=1, swap=int(crossed))
        code = trial = 32
        while trial:
            decision = self.cycle(f"{prefix}_search", code, short=1, enable=1, swap=int(crossed))
            if decision == int(crossed):
                code -= trial
            trial >>= 1
            code += trial
        lower, upper = trim_yield.fine_window(code, self.weights_mv, self.gain)
        self.lines.append(f"trim_window {prefix} {lower:.9g} {upper:.9g}")
        for _ in range(trim_yield.FINE_STEPS):
            source = (lower + upper) / 2
            decision = self.cycle(f"{prefix}_fine", code, source, short=1, enable=1, swap=int(crossed))
            if decision != int(crossed):
                upper = source
            else:
                lower = source
        return code

    def log(self):
        self.operating_points()
        for _ in range(trim_yield.NORMAL_WARM_CYCLES):
            self.cycle("warm", 32)
        self.cycle("offset", 32)
        search_a = self.search(crossed=False)
        search_b = self.search(crossed=True)
        for _ in range(trim_yield.CHECK_CYCLES):
            self.cycle("check", (search_a + search_b + 1) >> 1)
        return "Note: ngspice chatter\n" + "\n".join(self.lines) + "\n"


# plan

def test_plan_steps_one_cycle_per_clock_edge():
    lines, cycles = trim_yield.control_script()
    stops = [line for line in lines if line.startswith("stop when time")]
    assert cycles == 29
    assert len(stops) == cycles
    assert stops[0] == "stop when time = 6e-09"
    assert stops[-1] == "stop when time = 1.46e-07"
    assert lines[0] == "set num_threads=1"


def test_sweep_run_weighs_every_point_and_the_chain_run_starts_powered():
    print("checking the two runs of a sample")
    sweep = trim_yield.sweep_script()
    lines, _ = trim_yield.control_script()
    assert len(trim_yield.operating_points()) == 9
    assert sweep.count("dc vpoint 0 8 1") == 1
    assert sum(line.startswith('echo "trim_op') for line in sweep) == 9
    assert not any(line.startswith(("tran", "op", "stop")) for line in sweep)
    first_tran = min(number for number, line in enumerate(lines) if line.startswith("tran"))
    assert lines.index(trim_yield.POWERED_START) < first_tran
    assert not any(line == "op" or line.startswith("dc ") for line in lines)


def test_chain_run_takes_the_sweep_figures():
    print("checking that the fine windows use the weights of the sweep")
    dac = trim_yield.DacFigures((-0.0009, -0.0018, -0.0036, -0.0072, -0.0144, -0.0288), 0.000914, 0.0255)
    lines, _ = trim_yield.control_script(0.9, dac)
    assert "let weight5 = -0.0288" in lines
    assert "let lsb = 0.000914" in lines and "let shorted = 0.0255" in lines
    first_stop = min(number for number, line in enumerate(lines) if line.startswith("stop when"))
    assert lines.index("let shorted = 0.0255") < first_stop


def test_sweep_figures_follow_the_points():
    print("checking the DAC figures of a known sweep")
    outputs = [0.0, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.00128, 0.008]
    points = [trim_yield.OperatingPoint(label, index, code, short, source, output)
              for index, ((label, code, short, source), output)
              in enumerate(zip(trim_yield.operating_points(), outputs))]
    dac = trim_yield.dac_figures(points)
    assert dac.weights == pytest.approx((0.001, 0.002, 0.004, 0.008, 0.016, -0.032))
    assert dac.lsb == pytest.approx(-(0.031 - 0.032) / 63)
    assert dac.shorted == pytest.approx(0.01)


def test_point_sources_step_one_input_at_a_time():
    print("checking the level changes of the operating point sweep")
    assert trim_yield.point_levels("code5") == [0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert trim_yield.point_levels("code0") == [0, -1, 0, 0, 0, 0, 0, 0, 0]
    assert trim_yield.point_levels("code3") == [0, 0, 0, 0, -1, 0, 0, 0, 0]
    assert trim_yield.point_levels("short_en") == [0, 0, 0, 0, 0, 0, 0, -1, 0]
    assert trim_yield.point_levels("swap") == [0] * 9
    steps = [float(value) for value in trim_yield.point_steps([0, 2, 0]).split(", ")]
    pairs = list(zip(steps[::2], steps[1::2]))
    assert pairs[:2] == [(-1.5, 0.0), (-0.5, 0.0)]
    assert pairs[2:] == [(-0.25, 0.0), (0.25, 0.0), (0.75, 2.0), (1.25, 2.0), (1.75, 0.0), (2.25, 0.0)]


def test_source_steps_split_the_differential_source():
    print("checking the source steps of the shorted and open points")
    positive = trim_yield.source_input("sp", 1, 0.9)
    negative = trim_yield.source_input("sn", -1, 0.9)
    assert positive.startswith("Vsp srcp srcp_point dc 0.9\nBsp srcp_point 0 V = pwl(v(point), ")
    assert "6.75, 0.064, 7.25, 0.064, 7.75, 0.005" in positive
    assert "6.75, -0.064, 7.25, -0.064, 7.75, -0.005" in negative


def test_weight_codes_flip_one_bit_of_mid_code():
    assert trim_yield.weight_codes() == [33, 34, 36, 40, 48, 0]


def test_logic_sources_carry_the_inverse_level():
    lines, _ = trim_yield.control_script()
    assert "let level = vhigh * (1 - floor(code / 32) + 2 * floor(code / 64))" in lines
    assert "let level = vhigh * (1 - short)" in lines


# known chains

def test_known_chain_gives_its_figures(capsys):
    chain = Chain(5.3, IDEAL_WEIGHTS, 2.37, -2.2)
    figures = printed_figures(chain.log(), capsys)
    assert figures["offset_mv"] == pytest.approx(5.3, abs=1e-6)
    assert [figures[f"weight{bit}_mv"] for bit in range(6)] == pytest.approx(IDEAL_WEIGHTS, abs=1e-6)
    assert figures["lsb_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["half_range_mv"] == pytest.approx(31.5, abs=1e-5)
    assert figures["carry_dnl_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["shorted_gain"] == pytest.approx(0.03, rel=1e-6)
    assert figures["buffer_gain"] == pytest.approx(0.8, rel=1e-6)
    assert figures["trip_straight_mv"] == pytest.approx(2.37, abs=0.1)
    assert figures["trip_crossed_mv"] == pytest.approx(-2.2, abs=0.1)
    assert figures["comparator_offset_mv"] == pytest.approx(2.285, abs=0.1)
    assert figures["offset_a_mv"] == pytest.approx(5.3 - 2.37, abs=0.1)
    assert figures["offset_b_mv"] == pytest.approx(5.3 + 2.2, abs=0.1)
    # 15 mV at a gain of 0.8 moves the bottom of the range, -25.7 mV, to -13.7 mV
    assert figures["range_margin_mv"] == pytest.approx(-2.2 + 13.7, abs=0.1)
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
    assert heavy_msb["carry_dnl_lsb"] == pytest.approx(5 * 63 / 67 - 1, abs=1e-5)
    assert heavy_lsb["carry_dnl_lsb"] == pytest.approx(-1 * 63 / 65 - 1, abs=1e-5)
    assert (heavy_msb["code"], heavy_msb["within"]) == (31, 0)
    assert heavy_msb["residual_mv"] == pytest.approx(2.5, abs=1e-6)
    assert (heavy_lsb["code"], heavy_lsb["within"]) == (28, 1)
    assert heavy_lsb["residual_mv"] == pytest.approx(1.5, abs=1e-6)


def test_buffer_gain_scales_the_range_margin(capsys):
    low = printed_figures(Chain(0.0, IDEAL_WEIGHTS, 0.0, 0.0, buffer_gain=0.5).log(), capsys)
    high = printed_figures(Chain(0.0, IDEAL_WEIGHTS, 0.0, 0.0, buffer_gain=1.0).log(), capsys)
    assert low["range_margin_mv"] == pytest.approx(31.0 - 7.5, abs=0.1)
    assert high["range_margin_mv"] == pytest.approx(31.0 - 15.0, abs=0.1)


def test_trip_beyond_the_rail_stands_at_the_window_end(capsys):
    figures = printed_figures(Chain(40.0, IDEAL_WEIGHTS, 0.0, 0.0).log(), capsys)
    assert figures["chain_search_a"] == 63
    # every fine step keeps, so the trip stands between the lowest source and the window end
    assert figures["trip_straight_mv"] == pytest.approx(9.0 - 1.4375, abs=1e-6)
    assert figures["range_margin_mv"] < 0
    assert figures["within"] == 0


# ngspice log of slow_cold sample 1

def test_ngspice_log_gives_known_figures(capsys):
    figures = printed_figures(read_case("trim_yield_slow_cold.log"), capsys, CASE_CYCLES)
    mid = -2.61072
    flipped = [-3.60577, -4.62289, -6.61915, -10.6904, -18.7435]
    weights = [value - mid for value in flipped] + [mid - 29.6092]
    lsb = -sum(weights) / 63
    gain = (1.35421 - mid) / 128
    held_25 = -3.03699 + weights[0] + weights[3] + weights[4] - weights[5]
    held_32 = -3.03699
    assert figures["offset_mv"] == pytest.approx(-3.03699, abs=1e-5)
    assert [figures[f"weight{bit}_mv"] for bit in range(6)] == pytest.approx(weights, abs=1e-4)
    assert figures["lsb_mv"] == pytest.approx(lsb, rel=1e-5)
    assert figures["carry_dnl_lsb"] == pytest.approx((-weights[5] + sum(weights[:5])) / lsb - 1, abs=1e-4)
    assert figures["shorted_gain"] == pytest.approx(gain, rel=1e-4)
    assert figures["buffer_gain"] == pytest.approx((5.66972 - mid) / 10, rel=1e-4)
    # straight flips between -16.4 and -12.3 mV of source, crossed between -32.5 and -28.4 mV
    assert figures["trip_straight_mv"] == pytest.approx(held_25 + gain * (-0.0164179 - 0.0123336) / 2 * 1e3, abs=1e-4)
    assert figures["trip_crossed_mv"] == pytest.approx(held_32 + gain * (-0.0325126 - 0.0284485) / 2 * 1e3, abs=1e-4)
    assert (figures["search_a"], figures["search_b"], figures["code"]) == (25, 32, 29)
    assert figures["chain_residual_mv"] == pytest.approx(-0.0291977, abs=1e-6)
    assert figures["within"] == 1


# missing or garbled output

def test_empty_log_fails():
    with pytest.raises(trim_yield.BenchError):
        trim_yield.parse_log("", planned_cycles())


def test_truncated_log_fails():
    lines = read_case("trim_yield_slow_cold.log").splitlines()
    last = max(number for number, line in enumerate(lines) if line.startswith("trim_cycle"))
    with pytest.raises(trim_yield.BenchError, match="24 cycles"):
        trim_yield.parse_log("\n".join(lines[:last]), CASE_CYCLES)


def test_missing_operating_point_fails():
    text = read_case("trim_yield_slow_cold.log").replace("trim_op open 8 32 0 0.01 0.00566972\n", "")
    with pytest.raises(trim_yield.BenchError, match="operating points"):
        trim_yield.parse_log(text, CASE_CYCLES)


@pytest.mark.parametrize("old, new", [
    ("offset 1 1.1E-08 32 0 0 0 0 -0.00303699 0", "offset 1 1.1E-08 32 0 0 0 0 -0.0030E699 0"),
    ("offset 1 1.1E-08 32 0 0 0 0 -0.00303699 0", "offset 1 1.1E-08 32 0 0 0 0 nan 0"),
    ("offset 1 1.1E-08 32 0 0 0 0 -0.00303699 0", "offset 1 1.1E-08 32 0 0 0 -0.00303699 0"),
    ("offset 1 1.1E-08", "offset 1 1.2E-08"),
    ("offset 1 1.1E-08", "offset 2 1.1E-08"),
    ("trim_cycle offset", "trim_cycle offsets"),
    ("offset 1 1.1E-08 32 0 0 0 0", "offset 1 1.1E-08 32 0 1 0 0"),
    ("offset 1 1.1E-08 32 0 0 0 0", "offset 1 1.1E-08 64 0 0 0 0"),
    ("trim_op weight 6 0 0 0", "trim_op weight 6 16 0 0"),
    ("trim_op shorted 7 32 1 0.128", "trim_op shorted 7 32 1 0.256"),
    ("trim_op open 8", "trim_op mid 8"),
    ("trim_op weight 2 34 0 0 -0.00462289", "trim_op weight 2 34 0 0 inf"),
    ("trim_window straight -0.049092 0.0162563", "trim_window straight -0.059092 0.0162563"),
    ("trim_window straight -0.049092 0.0162563", "trim_window straight -0.049092"),
    ("trim_window crossed", "trim_window straight"),
])
def test_garbled_line_fails(old, new):
    text = read_case("trim_yield_slow_cold.log")
    assert old in text
    with pytest.raises(trim_yield.BenchError):
        log = trim_yield.parse_log(text.replace(old, new), CASE_CYCLES)
        trim_yield.figures(log)


@pytest.mark.parametrize("message", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node xdut.cinp",
    "Error: no such vector held",
    "run simulation(s) aborted",
])
def test_ngspice_failure_fails(message):
    text = read_case("trim_yield_slow_cold.log") + message + "\n"
    with pytest.raises(trim_yield.BenchError):
        trim_yield.parse_log(text, CASE_CYCLES)


def test_decision_against_the_search_fails():
    text = read_case("trim_yield_slow_cold.log")
    old = "straight_search 5 3.1E-08 24 0 1 1 0 0.00514238 1"
    assert old in text
    log = trim_yield.parse_log(text.replace(old, old[:-1] + "0"), CASE_CYCLES)
    with pytest.raises(trim_yield.BenchError, match="expected"):
        trim_yield.figures(log)


def test_fine_decisions_against_the_source_fail():
    text = read_case("trim_yield_slow_cold.log")
    old = "straight_fine 10 5.6E-08 25 -8.07755E-05 1 1 0 0.00409965 1"
    assert old in text
    log = trim_yield.parse_log(text.replace(old, old[:-1] + "0"), CASE_CYCLES)
    with pytest.raises(trim_yield.BenchError, match="do not follow"):
        trim_yield.figures(log)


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
