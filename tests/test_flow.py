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
    "power_search_typical_uw": "571.39",
    "power_after_done_typical_uw": "6.43",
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


def annotations(count=2):
    return [os.path.join(CASES, "flow_activity_full.rpt")] * count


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
    assert collect.main([str(report)] + annotations() + paths) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines[0] == "setup_slack_slow_ns = 0.1138"
    assert "route_violations = 0" in lines
    assert "cell_count = 205" in lines
    assert "power_after_done_typical_uw = 6.43" in lines
    assert len(lines) == len(collect.NAMES)


def test_violations_reach_the_figures(tmp_path):
    path = write_figures(tmp_path / "figures.txt", FIGURES)
    figures, annotated = collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), annotations(), [path])
    assert figures["route_violations"] == 3
    assert annotated == {"search": 715, "done": 715}


@pytest.mark.parametrize("name", ["hold_slack_fast_ns", "clock_to_output_ns", "power_search_typical_uw",
                                  "power_after_done_typical_uw"])
def test_missing_figure_fails(tmp_path, name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    path = write_figures(tmp_path / "figures.txt", figures)
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), annotations(), [path])


@pytest.mark.parametrize("name", ["hold_slack_slow_ns", "power_after_done_typical_uw"])
@pytest.mark.parametrize("value", ["nan", "inf", "", "0.1 ns", "-", "6.43e-06"])
def test_unreadable_figure_fails(tmp_path, name, value):
    path = write_figures(tmp_path / "figures.txt", dict(FIGURES, **{name: value}))
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), annotations(), [path])


def test_repeated_figure_fails(tmp_path):
    first = write_figures(tmp_path / "first.txt", FIGURES)
    second = write_figures(tmp_path / "second.txt", {"setup_slack_slow_ns": "-0.5"})
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), annotations(), [first, second])


def test_route_violations_only_from_the_report(tmp_path):
    path = write_figures(tmp_path / "figures.txt", dict(FIGURES, route_violations="0"))
    with pytest.raises(collect.FlowError):
        collect.collect(os.path.join(CASES, "flow_drc_three.rpt"), annotations(), [path])


def test_missing_figure_file_exits_non_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert collect.main([str(report)] + annotations() + [str(tmp_path / "slow.txt")]) == 1


# activity annotation of the power sessions

def test_full_annotation_is_counted():
    assert collect.count_annotated(os.path.join(CASES, "flow_activity_full.rpt")) == 715


def test_missing_annotation_report_fails(tmp_path):
    with pytest.raises(collect.FlowError, match="no activity annotation report"):
        collect.count_annotated(str(tmp_path / "activity_done.rpt"))


def test_garbled_annotation_report_fails():
    with pytest.raises(collect.FlowError, match="unreadable line"):
        collect.count_annotated(os.path.join(CASES, "flow_activity_garbled.rpt"))


def test_unannotated_pins_fail():
    with pytest.raises(collect.FlowError, match="3 pins without activity"):
        collect.count_annotated(os.path.join(CASES, "flow_activity_unannotated.rpt"))


@pytest.mark.parametrize("text", [
    "",
    "vcd           715\n",
    "vcd           715\nunannotated     0\n",
    "unannotated   715\nUnannotated pins:\n",
    "vcd           700\ninput          15\nunannotated     0\nUnannotated pins:\n",
    "vcd           715\nvcd           715\nunannotated     0\nUnannotated pins:\n",
])
def test_incomplete_annotation_fails(tmp_path, text):
    report = tmp_path / "activity_search.rpt"
    report.write_text(text)
    with pytest.raises(collect.FlowError):
        collect.count_annotated(str(report))


def test_missing_annotation_exits_non_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    figures = write_figures(tmp_path / "figures.txt", FIGURES)
    search = os.path.join(CASES, "flow_activity_full.rpt")
    assert collect.main([str(report), search, str(tmp_path / "activity_done.rpt"), figures]) == 1
    assert collect.main([str(report), search, figures]) == 2


# activity testbench on the RTL

TESTBENCH = os.path.join(ROOT, "flow", "phenda_cal_activity_tb.sv")
RTL = os.path.join(ROOT, "rtl", "phenda_cal.sv")


def read_dump(path, scope):
    """Count the value changes of each variable in one scope, and give the first and last time stamps."""
    names = {}
    counts = {}
    scopes = []
    times = []
    initial = True
    with open(path) as handle:
        tokens = handle.read().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$scope":
            scopes.append(tokens[index + 2])
            index += 4
            continue
        if token == "$upscope":
            scopes.pop()
        elif token == "$var":
            if ".".join(scopes) == scope:
                names[tokens[index + 3]] = tokens[index + 4]
            index += tokens.index("$end", index) - index
        elif token.startswith("#"):
            times.append(int(token[1:]))
            initial = len(times) == 1
        elif token[0] in "01xz" and token[1:] in names and not initial:
            counts[names[token[1:]]] = counts.get(names[token[1:]], 0) + 1
        elif token[0] == "b" and index + 1 < len(tokens) and tokens[index + 1] in names:
            if not initial:
                counts[names[tokens[index + 1]]] = counts.get(names[tokens[index + 1]], 0) + 1
            index += 1
        index += 1
    return counts, times[0], times[-1]


@pytest.fixture(scope="module")
def activity_image(tmp_path_factory):
    image = str(tmp_path_factory.mktemp("activity") / "activity.vvp")
    print("compiling the activity testbench on the RTL")
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "phenda_cal_activity_tb", "-o", image, RTL,
                    TESTBENCH], check=True)
    return image


def run_window(image, folder, window):
    vcd = folder / f"{window}.vcd"
    trace = folder / f"{window}.txt"
    result = subprocess.run(["vvp", "-n", image, f"+window={window}", f"+vcd={vcd}", f"+trace={trace}"],
                            capture_output=True, text=True, timeout=60)
    return result, vcd, trace


@pytest.mark.parametrize("window, start_ps", [("search", 16250), ("done", 196250)])
def test_window_spans_33_whole_periods(activity_image, tmp_path, window, start_ps):
    result, vcd, _ = run_window(activity_image, tmp_path, window)
    assert result.returncode == 0, result.stdout + result.stderr
    counts, first, last = read_dump(vcd, "phenda_cal_activity_tb.dut")
    assert (first, last) == (start_ps, start_ps + 33 * 5000)
    assert counts["clk"] == 66


def test_gated_clocks_stop_after_done(activity_image, tmp_path):
    result, vcd, trace = run_window(activity_image, tmp_path, "done")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "done rose at edge 34" in result.stdout
    counts, _, _ = read_dump(vcd, "phenda_cal_activity_tb.dut")
    assert counts["clk"] == 66
    for name in ["state_clk", "dac_clk", "code", "swap", "done", "cmp_out"]:
        assert counts.get(name, 0) == 0, name
    assert len(trace.read_text().splitlines()) == 69


def test_gated_clocks_run_in_the_search(activity_image, tmp_path):
    result, vcd, trace = run_window(activity_image, tmp_path, "search")
    assert result.returncode == 0, result.stdout + result.stderr
    counts, _, _ = read_dump(vcd, "phenda_cal_activity_tb.dut")
    assert counts["state_clk"] == 66 and counts["dac_clk"] == 66
    assert counts["code"] > 0 and counts["cmp_out"] > 0
    assert len(trace.read_text().splitlines()) == 33


@pytest.mark.parametrize("arguments", [[], ["+window=idle", "+vcd=x.vcd", "+trace=x.txt"]])
def test_activity_testbench_needs_its_window(activity_image, tmp_path, arguments):
    result = subprocess.run(["vvp", "-n", activity_image] + arguments, cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
