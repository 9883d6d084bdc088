# Phenda model tests

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import phenda, spectrum  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCY = 63 / 128 * 200e6
INSTANTS = 53.44e-9 + 5e-9 * np.arange(128)


def parameters(**changes):
    values = dict(gain=0.77, a3=0.0, pole_hz=1.0e9, p0=0.0, p1=0.0, p3=0.0, aperture=0.0, v_res=0.0,
                  noise_density=0.0, temperature=300.0)
    values.update(changes)
    return phenda.Parameters(**values)


def analytic_hd3_db(model, amplitude, frequency):
    first = 1 + 0.75 * model.a3 * amplitude ** 2
    third = 0.25 * abs(model.a3) * amplitude ** 2
    ratio = abs(phenda.pole(model, 3 * frequency)) / abs(phenda.pole(model, frequency))
    return 20 * math.log10(third / first * ratio)


# spectrum

def test_pure_sine_has_no_spurs():
    held = phenda.held(parameters(), INSTANTS, 0.2, FREQUENCY)
    sfdr, amplitude = spectrum.spectrum_figures(held, 63)
    assert sfdr > 100
    assert amplitude == pytest.approx(0.2 * 0.77 * abs(phenda.pole(parameters(), FREQUENCY)), rel=1e-9)


@pytest.mark.parametrize("order, expected", [(2, 2), (3, 61), (5, 59), (7, 57)])
def test_harmonic_folds_onto_its_bin(order, expected):
    assert spectrum.harmonic_bin(63, order, 128) == expected


@pytest.mark.parametrize("third, fifth", [(-50.0, -60.0), (-60.0, -50.0)])
def test_harmonic_level_reads_its_own_bin(third, fifth):
    index = np.arange(128)
    samples = (np.sin(2 * math.pi * 63 * index / 128)
               + 10 ** (third / 20) * np.sin(2 * math.pi * 189 * index / 128 + 0.4)
               + 10 ** (fifth / 20) * np.sin(2 * math.pi * 315 * index / 128 + 1.1))
    assert spectrum.harmonic_dbc(samples, 63, 3) == pytest.approx(third, abs=0.01)
    assert spectrum.harmonic_dbc(samples, 63, 5) == pytest.approx(fifth, abs=0.01)


def test_spectrum_rejects_values_that_are_not_finite():
    samples = np.sin(2 * math.pi * 63 * np.arange(128) / 128)
    samples[5] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.spectrum_figures(samples, 63)


# track

@pytest.mark.parametrize("a3", [-0.08, -0.16, 0.12])
def test_cubic_term_gives_its_hd3(a3):
    model = parameters(a3=a3)
    held = phenda.held(model, INSTANTS, 0.2, FREQUENCY)
    assert spectrum.harmonic_dbc(held, 63, 3) == pytest.approx(analytic_hd3_db(model, 0.2, FREQUENCY), abs=0.1)


def test_doubled_cubic_term_raises_hd3_by_6_db():
    low = spectrum.harmonic_dbc(phenda.held(parameters(a3=-0.05), INSTANTS, 0.2, FREQUENCY), 63, 3)
    high = spectrum.harmonic_dbc(phenda.held(parameters(a3=-0.1), INSTANTS, 0.2, FREQUENCY), 63, 3)
    assert high - low == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_pole_gain_and_phase(ratio):
    model = parameters(gain=1.0, pole_hz=1.2e9)
    frequency = ratio * 1.2e9
    response = phenda.pole(model, frequency)
    assert abs(response) == pytest.approx(1 / math.sqrt(1 + ratio ** 2), rel=1e-12)
    assert math.degrees(np.angle(response)) == pytest.approx(-math.degrees(math.atan(ratio)), abs=1e-9)

    # the tracked sine lags the input by the pole's phase
    time = np.arange(400) / 400 / frequency
    output = phenda.tracked(model, time, 0.1, frequency)
    tone = np.fft.rfft(output)[1] / 400 * 2
    source = np.fft.rfft(0.1 * np.sin(2 * math.pi * frequency * time))[1] / 400 * 2
    assert abs(tone / source) == pytest.approx(abs(response), rel=1e-9)
    assert np.angle(tone / source) == pytest.approx(np.angle(response), abs=1e-9)


def test_slope_is_the_derivative_of_the_track():
    model = parameters(a3=-0.3)
    step = 1e-14
    numeric = (phenda.tracked(model, INSTANTS + step, 0.2, FREQUENCY)
               - phenda.tracked(model, INSTANTS - step, 0.2, FREQUENCY)) / (2 * step)
    assert phenda.tracked_slope(model, INSTANTS, 0.2, FREQUENCY) == pytest.approx(numeric, rel=1e-5, abs=1e-3)


@pytest.mark.parametrize("a3", [-0.084, 0.05])
def test_track_fit_recovers_gain_cubic_and_pole(a3):
    model = parameters(gain=0.77, a3=a3, pole_hz=1.1e9)
    time = np.arange(256) / 256 * 8 / FREQUENCY
    output = phenda.tracked(model, time, 0.2, FREQUENCY)
    source = 0.2 * np.sin(2 * math.pi * FREQUENCY * time)
    gain, fitted_a3, pole_hz = phenda.fit_track(bench.tone(source, 8), bench.tone(output, 8),
                                                bench.tone(output, 24), FREQUENCY)
    assert gain == pytest.approx(0.77, rel=1e-9)
    assert fitted_a3 == pytest.approx(a3, rel=1e-6)
    assert pole_hz == pytest.approx(1.1e9, rel=1e-9)


def test_track_fit_rejects_an_output_that_leads():
    with pytest.raises(ValueError):
        phenda.fit_track(-0.2j, 0.15 * np.exp(-1j * math.pi / 2 + 0.1j), 1e-5, FREQUENCY)


# hold

@pytest.mark.parametrize("p1, p3, aperture", [(-0.017, 0.016, 280e-12), (0.004, -0.03, 90e-12)])
def test_pedestal_fit_recovers_known_terms(p1, p3, aperture):
    model = parameters(a3=-0.08)
    v = phenda.tracked(model, INSTANTS, 0.2, FREQUENCY)
    slope = phenda.tracked_slope(model, INSTANTS, 0.2, FREQUENCY)
    known = parameters(p0=2e-4, p1=p1, p3=p3, aperture=aperture)
    p0, fitted_p1, fitted_p3, fitted_aperture, residual = phenda.fit_pedestal(
        v, slope, phenda.pedestal(known, v, slope))
    assert p0 == pytest.approx(2e-4, rel=1e-6)
    assert fitted_p1 == pytest.approx(p1, rel=1e-6)
    assert fitted_p3 == pytest.approx(p3, rel=1e-6)
    assert fitted_aperture == pytest.approx(aperture, rel=1e-6)
    assert residual < 1e-12


def test_pedestal_fit_needs_matching_values():
    with pytest.raises(ValueError):
        phenda.fit_pedestal(np.zeros(10), np.zeros(10), np.zeros(9))
    with pytest.raises(ValueError):
        phenda.fit_pedestal(np.zeros(10), np.ones(10), np.zeros(10))


def test_noise_of_both_hold_capacitors_and_the_buffer():
    quiet = parameters(temperature=300.0)
    assert phenda.noise_rms(quiet) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 300e-15), rel=1e-9)
    noisy = parameters(temperature=300.0, noise_density=4e-9, pole_hz=1e9)
    expected = math.sqrt(2 * 1.380649e-23 * 300 / 300e-15 + 16e-18 * math.pi / 2 * 1e9)
    assert phenda.noise_rms(noisy) == pytest.approx(expected, rel=1e-9)


def test_noise_is_seeded_and_off_without_a_generator():
    model = parameters(noise_density=4e-9)
    instants = 53.44e-9 + 5e-9 * np.arange(4096)
    first = phenda.held(model, instants, 0.2, FREQUENCY, generator=np.random.default_rng(1))
    second = phenda.held(model, instants, 0.2, FREQUENCY, generator=np.random.default_rng(1))
    quiet = phenda.held(model, instants, 0.2, FREQUENCY)
    assert np.array_equal(first, second)
    assert np.std(first - quiet) == pytest.approx(phenda.noise_rms(model), rel=0.05)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    model = parameters(a3=-0.084, p1=-0.017, p3=0.016, aperture=2.8e-10, v_res=-6e-4, noise_density=4.4e-9)
    path = tmp_path / "phenda.params"
    phenda.write_parameters(path, model)
    assert phenda.read_parameters(path) == model


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["gain = 0.5"],
    lambda lines: lines + ["width = 3"],
    lambda lines: [line.replace("= 0.77", "= 0.7x") for line in lines],
    lambda lines: [line.replace(" = ", " ") for line in lines],
    lambda lines: [line.replace("= 0.77", "=") for line in lines],
    lambda lines: [line.replace("= 0.77", "= nan") for line in lines],
    lambda lines: [line.replace("= 0.77", "= -0.77") for line in lines],
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "phenda.params"
    phenda.write_parameters(path, parameters())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ValueError):
        phenda.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        phenda.read_parameters(tmp_path / "absent.params")


# bench records

def write_table(path, names, columns, scale="time"):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def write_records(folder, model, held_stop=bench.HELD_STOP):
    """Records of a circuit that behaves exactly as the model, as the two runs would write them."""
    edges = bench.FIRST_FALLING_EDGE + bench.PERIOD * np.arange(bench.COUNT)
    instants = edges - bench.TRACKED_LEAD
    held = phenda.held(model, instants, bench.AMPLITUDE, bench.FREQUENCY)
    around = np.concatenate([instants[:, None] + np.array([[-bench.SLOPE_STEP, 0.0, bench.SLOPE_STEP]]),
                             (edges + bench.HELD_DELAY)[:, None]], axis=1).ravel()
    values = np.concatenate([phenda.tracked(model, instants[:, None] + np.array(
        [[-bench.SLOPE_STEP, 0.0, bench.SLOPE_STEP]]), bench.AMPLITUDE, bench.FREQUENCY) + model.v_res,
        held[:, None]], axis=1).ravel()
    time = np.concatenate([[0.0], around, [held_stop]])
    output = np.concatenate([[0.0], values, [values[-1]]])
    write_table(folder / "held.dat", ["v(outp,outn)"], [time, output])

    time = np.arange(0, bench.TRACK_STOP + 1e-12, 5e-12)
    source = bench.AMPLITUDE * np.sin(2 * math.pi * bench.FREQUENCY * time)
    output = phenda.tracked(model, time, bench.AMPLITUDE, bench.FREQUENCY) + model.v_res
    write_table(folder / "track.dat", ["v(outp,outn)", "v(srcp,srcn)"], [time, output, source])

    frequency = np.logspace(5, 10, 51)
    write_table(folder / "noise.dat", ["onoise_spectrum"], [frequency, np.full_like(frequency, model.noise_density)],
                scale="frequency")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


KNOWN = parameters(gain=0.77, a3=-0.084, pole_hz=1.0e9, p0=2e-6, p1=-0.017, p3=0.016, aperture=2.8e-10,
                   v_res=-6e-4, noise_density=4.4e-9, temperature=300.15)


def test_bench_recovers_a_known_circuit(tmp_path, capsys):
    write_records(tmp_path, KNOWN)
    bench.figures(str(tmp_path), 300.15)
    figures = printed(capsys)
    assert figures["gain"] == pytest.approx(0.77, rel=1e-4)
    assert figures["a3"] == pytest.approx(-0.084, rel=1e-3)
    assert figures["pole_hz"] == pytest.approx(1.0e9, rel=1e-3)
    assert figures["p1"] == pytest.approx(-0.017, rel=1e-3)
    assert figures["p3"] == pytest.approx(0.016, rel=1e-2)
    assert figures["aperture"] == pytest.approx(2.8e-10, rel=1e-3)
    assert figures["v_res"] == pytest.approx(-6e-4, rel=1e-3)
    assert figures["noise_density"] == pytest.approx(4.4e-9, rel=1e-6)
    assert figures["agreement_db"] < 0.02
    assert figures["track_hd3_dbc"] == pytest.approx(analytic_hd3_db(KNOWN, 0.2, bench.FREQUENCY), abs=0.05)
    assert figures["transistor_sfdr_dbc"] == pytest.approx(figures["model_sfdr_128_dbc"], abs=0.02)
    assert 50 < figures["sfdr_dbc"] < 70
    assert phenda.read_parameters(tmp_path / "phenda.params").aperture == pytest.approx(2.8e-10, rel=1e-3)


def test_bench_fails_on_a_held_record_that_ends_early(tmp_path):
    write_records(tmp_path, KNOWN, held_stop=bench.HELD_STOP - 1e-9)
    with pytest.raises(spectrum.MeasurementError):
        bench.figures(str(tmp_path), 300.15)


@pytest.mark.parametrize("name", ["held.dat", "track.dat", "noise.dat"])
def test_bench_fails_on_a_missing_record(tmp_path, name):
    write_records(tmp_path, KNOWN)
    os.remove(tmp_path / name)
    with pytest.raises(spectrum.MeasurementError):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_a_garbled_record(tmp_path):
    write_records(tmp_path, KNOWN)
    shutil.copy(os.path.join(CASES, "garbled_step.dat"), tmp_path / "held.dat")
    with pytest.raises(spectrum.MeasurementError):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_a_failed_run_log(tmp_path):
    shutil.copy(os.path.join(CASES, "model_held_timestep.log"), tmp_path / "held.log")
    with pytest.raises(bench.BenchError):
        bench.read_log(str(tmp_path), "held")


def test_bench_fails_on_a_missing_log(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_log(str(tmp_path), "track")


def test_bench_reads_a_clean_log(tmp_path):
    text = open(os.path.join(CASES, "model_held_timestep.log")).read()
    clean = "\n".join(line for line in text.splitlines() if "Timestep" not in line and "aborted" not in line)
    (tmp_path / "held.log").write_text(clean)
    bench.read_log(str(tmp_path), "held")


# bench runs

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


def test_runs_fail_on_a_simulator_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "echo run $2; exit 3")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run_together(str(tmp_path), {"held": "held.sp", "track": "track.sp"}, limit=30)


def test_runs_fail_past_the_wall_limit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "exec sleep 30")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="wall limit"):
        bench.run_together(str(tmp_path), {"held": "held.sp", "track": "track.sp"}, limit=2)


def test_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
