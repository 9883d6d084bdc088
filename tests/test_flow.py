# Flow figure tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import collect  # noqa: E402

SESSION = """\
read_liberty {cases}/flow_toy.lib
read_verilog {cases}/flow_toy.v
link_design {top}
{clock}
set_input_delay 3.6 -clock clk [get_ports cmp_out]
set_output_delay 4.0 -clock clk [get_ports {{code[*] swap}}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
source {root}/flow/timing.tcl
foreach query {{{queries}}} {{
  puts "$query = [{{*}}$query]"
}}
"""

CLOCK = "create_clock -name clk -period 5.0 [get_ports clk]"

FIGURES = {
    "setup_slack_slow_ns": "0.1138",
    "hold_slack_slow_ns": "0.4212",
    "setup_slack_fast_ns": "0.6321",
    "hold_slack_fast_ns": "0.1720",
    "power_search_uw": "572.0",
    "power_idle_uw": "95.0",
    "cell_count": "205",
    "core_area_um2": "7304.8",
    "clock_to_output_ns": "0.8862",
    "clock_to_output_fast_ns": "0.2995",
}


def run_sta(tmp_path, top, queries, clock=CLOCK):
    script = tmp_path / "session.tcl"
    script.write_text(SESSION.format(cases=CASES, root=ROOT, top=top, clock=clock,
                                     queries=" ".join("{" + query + "}" for query in queries)))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return result, values


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return str(path)


# timing queries on fixed delays: register 0.3 ns, buffer 0.2 ns, 5 percent derate

@pytest.mark.parametrize("top", ["toy_late_high", "toy_late_low"])
def test_port_arrival_picks_latest_and_earliest(tmp_path, top):
    result, values = run_sta(tmp_path, top, ["port_arrival max", "port_arrival min"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["port_arrival max"] == pytest.approx(1.05 * 0.7, abs=1e-3)
    assert values["port_arrival min"] == pytest.approx(0.95 * 0.5, abs=1e-3)


@pytest.mark.parametrize("top", ["toy_late_high", "toy_late_low"])
def test_worst_slack_of_known_paths(tmp_path, top):
    result, values = run_sta(tmp_path, top, ["worst_slack max", "worst_slack min"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["worst_slack max"] == pytest.approx(1.0 - 1.05 * 0.7, abs=1e-3)
    assert values["worst_slack min"] == pytest.approx(0.95 * 0.3 - 0.05, abs=1e-3)


def test_port_arrival_needs_every_dac_port(tmp_path):
    result, values = run_sta(tmp_path, "toy_no_swap", ["port_arrival max"])
    assert result.returncode != 0
    assert "port_arrival max" not in values
    assert "expected 7 timed DAC ports" in result.stdout + result.stderr


def test_worst_slack_needs_a_timed_path(tmp_path):
    virtual = "create_clock -name clk -period 5.0"
    result, values = run_sta(tmp_path, "toy_late_high", ["worst_slack max"], clock=virtual)
    assert result.returncode != 0
    assert "worst_slack max" not in values
    assert "no timed path" in result.stdout + result.stderr


# router report

def test_violations_are_counted():
    assert collect.count_violations(os.path.join(CASES, "flow_drc_three.rpt")) == 3


def test_empty_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert collect.count_violations(str(report)) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(collect.FlowError):
        collect.count_violations(str(tmp_path / "5_route_drc.rpt"))


def test_garbled_report_fails():
    with pytest.raises(collect.FlowError):
        collect.count_violations(os.path.join(CASES, "flow_drc_garbled.rpt"))


# figures

def test_every_figure_is_printed(tmp_path, capsys):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    slow = dict(list(FIGURES.items())[:2])
    rest = dict(list(FIGURES.items())[2:])
    paths = [write_figures(tmp_path / "slow.txt", slow), write_figures(tmp_path / "rest.txt", rest)]
    assert collect.main([str(report)] + paths) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "setup_slack_slow_ns = 0.1138"
    assert "route_violations = 0" in lines
    assert "cell_count = 205" in lines
    assert len(lines) == len(collect.NAMES)


def test_violations_reach_the_figures(tmp_path):
    path = write_figures(tmp_path / "figures.txt", FIGURES)
    figures = collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), [path])
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("name", ["hold_slack_fast_ns", "clock_to_output_ns", "power_idle_uw"])
def test_missing_figure_fails(tmp_path, name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    path = write_figures(tmp_path / "figures.txt", figures)
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), [path])


@pytest.mark.parametrize("value", ["nan", "inf", "", "0.1 ns", "-"])
def test_unreadable_figure_fails(tmp_path, value):
    path = write_figures(tmp_path / "figures.txt", dict(FIGURES, hold_slack_slow_ns=value))
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), [path])


def test_repeated_figure_fails(tmp_path):
    first = write_figures(tmp_path / "first.txt", FIGURES)
    second = write_figures(tmp_path / "second.txt", {"setup_slack_slow_ns": "-0.5"})
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), [first, second])


def test_route_violations_only_from_the_report(tmp_path):
    path = write_figures(tmp_path / "figures.txt", dict(FIGURES, route_violations="0"))
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), [path])


def test_missing_figure_file_exits_non_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert collect.main([str(report), str(tmp_path / "slow.txt")]) == 1
