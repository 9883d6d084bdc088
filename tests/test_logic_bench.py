# Calibration logic bench tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import logic  # noqa: E402
from model import trim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOGIC = ["failures", "cases"]
RESET = ["unknown_outputs"]


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# figures of known transcripts

def test_passing_transcript_gives_its_figures():
    assert logic.parse_figures(read_case("logic_bench_pass.log"), LOGIC) == {"failures": 0, "cases": 1005}


def test_failing_transcript_gives_its_figures():
    assert logic.parse_figures(read_case("logic_bench_fail.log"), LOGIC) == {"failures": 3, "cases": 42}


def test_reset_transcripts_give_their_counts():
    assert logic.parse_figures(read_case("reset_pass.log"), RESET) == {"unknown_outputs": 0}
    assert logic.parse_figures(read_case("reset_unknown.log"), RESET) == {"unknown_outputs": 3}


# broken transcripts

def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="cases"):
        logic.parse_figures(read_case("logic_bench_truncated.log"), LOGIC)


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.parse_figures(read_case("logic_bench_garbled.log"), LOGIC)


@pytest.mark.parametrize("line", ["failures = -1", "failures = 1.5", "failures = ", "failures = 2 3"])
def test_figure_that_is_not_a_count_fails(line):
    with pytest.raises(logic.BenchError):
        logic.parse_figures(f"{line}\ncases = 10\n", LOGIC)


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_figures("failures = 0\nfailures = 4\ncases = 10\n", LOGIC)


def test_unexpected_figure_fails():
    with pytest.raises(logic.BenchError, match="unexpected"):
        logic.parse_figures("failures = 0\ncases = 10\nlate = 3\n", LOGIC)


def test_empty_transcript_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("", RESET)


def test_no_cases_fails():
    with pytest.raises(logic.BenchError, match="no cases"):
        logic.parse_figures("failures = 0\ncases = 0\n", LOGIC)


# tool failures

def run_with(monkeypatch, tmp_path, testbench, top, *options):
    monkeypatch.setitem(logic.BENCHES, "reset", (testbench, top, RESET))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return logic.main(["reset", *options])


def test_compile_error_fails(monkeypatch, tmp_path):
    assert run_with(monkeypatch, tmp_path, "tests/cases/garbled_testbench.sv", "garbled_testbench") == 1


def test_simulation_error_fails(monkeypatch, tmp_path):
    assert run_with(monkeypatch, tmp_path, "tests/cases/fatal_testbench.sv", "fatal_testbench") == 1


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run_with(monkeypatch, tmp_path, "benches/phenda_cal_reset_tb.sv", "phenda_cal_reset_tb") == 1


def test_count_that_is_not_zero_is_printed_and_not_judged(monkeypatch, tmp_path, capsys):
    testbench = "tests/cases/unknown_testbench.sv"
    assert run_with(monkeypatch, tmp_path, testbench, "unknown_testbench") == 0
    assert "unknown_outputs = 2" in capsys.readouterr().out.splitlines()


def test_check_option_is_gone(monkeypatch, tmp_path):
    testbench = "tests/cases/unknown_testbench.sv"
    assert run_with(monkeypatch, tmp_path, testbench, "unknown_testbench", "--check") == 2


def test_missing_gate_netlist_fails(monkeypatch, tmp_path):
    testbench = "benches/phenda_cal_reset_tb.sv"
    assert run_with(monkeypatch, tmp_path, testbench, "phenda_cal_reset_tb", "--gates",
                    str(tmp_path / "nothing.v")) == 1


def test_unknown_bench_fails():
    assert logic.main(["timing"]) == 2


# model of the testbench against the trim search

def test_testbench_model_matches_the_trim_search(tmp_path):
    image = str(tmp_path / "logic.vvp")
    table = tmp_path / "cases.txt"
    testbench, top, _ = logic.BENCHES["logic"]
    print("compiling the logic testbench")
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", image, logic.RTL, testbench],
                   cwd=logic.ROOT, check=True)
    print("running the logic testbench")
    subprocess.run(["vvp", "-n", image, f"+case_table={table}"], cwd=logic.ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    rows = table.read_text().splitlines()
    assert len(rows) > 1000
    kinds = set()
    spread = set()
    for row in rows:
        fields = row.split()
        kind = fields[0]
        offset, trip_straight, trip_crossed, *weights = map(float, fields[1:10])
        search_a, search_b, code = map(int, fields[10:])
        result = trim.trim(offset, weights, trip_straight, trip_crossed)
        assert (result.search_a, result.search_b, result.code) == (search_a, search_b, code), row
        kinds.add(kind)
        spread.add(search_a != search_b)
    assert kinds == {"chosen", "inside", "beyond", "edge", "late"}
    assert spread == {True, False}
