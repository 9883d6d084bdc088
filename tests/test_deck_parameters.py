# Deck parameter tests of the command benches

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_loop  # noqa: E402
import model_bench  # noqa: E402
import runs  # noqa: E402
import trim_yield  # noqa: E402

RUN_ENVIRONMENT = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.08",
                   "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs",
                   "SIGNOFF_HBT": "wcs", "SIGNOFF_SEED": "3", "SIGNOFF_DIR": "/run",
                   "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


@pytest.fixture
def kit(tmp_path):
    cells = tmp_path / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* standard cells\n")
    return str(tmp_path)


def environment(**parameters):
    values = dict(RUN_ENVIRONMENT)
    values.update({f"SIGNOFF_{name.upper()}": value for name, value in parameters.items()})
    return values


def test_nominal_without_parameters():
    print("checking the nominal deck parameters")
    assert runs.deck_parameters(environment=environment()) == {"ibias": 100e-6, "cm": 0.90}


def test_parameters_follow_the_environment():
    print("checking ibias and cm from the environment")
    values = runs.deck_parameters(environment=environment(ibias="9e-05", cm="0.875"))
    assert values == {"ibias": 9e-5, "cm": 0.875}


def test_unknown_parameter_fails():
    print("checking that an unused parameter fails")
    with pytest.raises(runs.BenchError, match="no parameter nokit_knob"):
        runs.deck_parameters(environment=environment(nokit_knob="1"))


def test_garbled_parameter_fails():
    print("checking that a parameter that is not a number fails")
    with pytest.raises(runs.BenchError, match="not a number"):
        runs.deck_parameters(environment=environment(ibias="90 uA"))


def test_missing_temperature_fails():
    print("checking that a run without its temperature fails")
    with pytest.raises(runs.BenchError, match="SIGNOFF_TEMP"):
        runs.temperature_kelvin({})
    assert runs.temperature_kelvin({"SIGNOFF_TEMP": "-40"}) == pytest.approx(233.15)


def other_ibias():
    return runs.deck_parameters(environment=environment(ibias="1.1e-04", cm="0.925"))


def test_trim_yield_deck_takes_ibias_and_cm(tmp_path, kit):
    print("writing the trim_yield deck at 110 uA and 0.925 V")
    deck = tmp_path / "trim_yield.sp"
    parameters = other_ibias()
    lines, _ = trim_yield.control_script(parameters["cm"])
    trim_yield.write_deck(str(deck), "header.spice", "cells.spice", kit, parameters, lines)
    text = deck.read_text()
    assert "let level = 0.925 + source / 2" in "\n".join(trim_yield.sweep_script(parameters["cm"]))
    assert "Ibias vdd ibias dc 0.00011\n" in text
    assert "Vsp srcp srcp_point dc 0.925\n" in text and "Vsn srcn srcn_point dc 0.925\n" in text
    assert "let level = 0.925 + source / 2" in text
    assert "0.9 " not in text and "100u" not in text


def test_model_decks_take_ibias_and_cm(tmp_path, kit):
    print("writing the model decks of the whole circuit and the buffer at 110 uA and 0.925 V")
    runs = model_bench.plan_runs(str(tmp_path), "header.spice", "cells.spice", kit, other_ibias())
    for run in runs:
        if run.needs:
            continue
        with open(run.write()) as handle:
            text = handle.read()
        assert "Ibias vdd ibias dc 0.00011\n" in text
        if run.name == "output":
            assert "Vsp srcp 0 dc 0.925\n" in text and "Vsn srcn 0 dc 0.925\n" in text
        else:
            assert "sin(0.925 0.1 " in text and "sin(0.925 -0.1 " in text
        assert "100u" not in text and "0.9 " not in text


def test_bias_loop_deck_takes_ibias_and_cm(tmp_path):
    print("writing the bias loop deck at 110 uA and 0.925 V")
    deck = tmp_path / "loop.sp"
    bias_loop.write_deck(str(deck), "header.spice", "open_loop.spice", other_ibias())
    text = deck.read_text()
    assert "Ibias vdd ibias dc 0.00011\n" in text
    assert "Vsp srcp 0 0.925\n" in text and "Vsn srcn 0 0.925\n" in text


@pytest.mark.parametrize("bench", [trim_yield, model_bench, bias_loop])
def test_bench_fails_on_an_unknown_parameter(bench, monkeypatch, capsys):
    print(f"running {bench.__name__} with a parameter that it does not use")
    for name, value in environment(nokit_knob="1").items():
        monkeypatch.setenv(name, value)
    assert bench.main() == 1
    assert "no parameter nokit_knob" in capsys.readouterr().err
