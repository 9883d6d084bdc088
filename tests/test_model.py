# Phenda model tests

import dataclasses
import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import phenda, spectrum, trim  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
FREQUENCY = 63 / 128 * 200e6
INSTANTS = 53.44e-9 + 5e-9 * np.arange(128)
LONG_FREQUENCY = bench.LONG_BIN / bench.LONG_COUNT * bench.SAMPLE_RATE


def parameters(**changes):
    values = dict(gain=0.77, a3=0.0, pole_hz=1.0e9, p0=0.0, p1=0.0, p3=0.0, aperture=0.0, v_res=0.0,
                  buffer_noise=0.0, temperature=300.0, hold_capacitance=400e-15)
    values.update(changes)
    return phenda.Parameters(**values)


def analytic_hd3_db(model, amplitude, frequency):
    first = 1 + 0.75 * model.a3 * amplitude ** 2
    third = 0.25 * abs(model.a3) * amplitude ** 2
    ratio = abs(phenda.pole(model, 3 * frequency)) / abs(phenda.pole(model, frequency))
    return 20 * math.log10(third / first * ratio)


# spectrum

def test_pure_sine_has_no_spurs():
    print("checking a pure sine")
    held = phenda.held(parameters(), INSTANTS, 0.2, FREQUENCY)
    sfdr, amplitude = spectrum.spectrum_figures(held, 63)
    assert sfdr > 100
    assert amplitude == pytest.approx(0.2 * 0.77 * abs(phenda.pole(parameters(), FREQUENCY)), rel=1e-9)


@pytest.mark.parametrize("order, expected", [(2, 2), (3, 61), (5, 59), (7, 57)])
def test_harmonic_folds_onto_its_bin(order, expected):
    print(f"checking the bin of harmonic {order}")
    assert spectrum.harmonic_bin(63, order, 128) == expected


@pytest.mark.parametrize("third, fifth", [(-50.0, -60.0), (-60.0, -50.0)])
def test_harmonic_level_reads_its_own_bin(third, fifth):
    print(f"checking HD3 {third} dBc beside HD5 {fifth} dBc")
    index = np.arange(128)
    samples = (np.sin(2 * math.pi * 63 * index / 128)
               + 10 ** (third / 20) * np.sin(2 * math.pi * 189 * index / 128 + 0.4)
               + 10 ** (fifth / 20) * np.sin(2 * math.pi * 315 * index / 128 + 1.1))
    assert spectrum.harmonic_dbc(samples, 63, 3) == pytest.approx(third, abs=0.01)
    assert spectrum.harmonic_dbc(samples, 63, 5) == pytest.approx(fifth, abs=0.01)


def test_spectrum_rejects_values_that_are_not_finite():
    print("checking a record with a nan")
    samples = np.sin(2 * math.pi * 63 * np.arange(128) / 128)
    samples[5] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.spectrum_figures(samples, 63)


# track

@pytest.mark.parametrize("a3", [-0.08, -0.16, 0.12])
def test_cubic_term_gives_its_hd3(a3):
    print(f"checking the HD3 of a3 = {a3}")
    model = parameters(a3=a3, aperture=2.9e-10)
    held = phenda.held(model, INSTANTS, 0.2, FREQUENCY)
    assert spectrum.harmonic_dbc(held, 63, 3) == pytest.approx(analytic_hd3_db(model, 0.2, FREQUENCY), abs=0.1)


def test_doubled_cubic_term_raises_hd3_by_6_db():
    print("checking that twice a3 gives 6 dB more HD3")
    low = spectrum.harmonic_dbc(phenda.held(parameters(a3=-0.05), INSTANTS, 0.2, FREQUENCY), 63, 3)
    high = spectrum.harmonic_dbc(phenda.held(parameters(a3=-0.1), INSTANTS, 0.2, FREQUENCY), 63, 3)
    assert high - low == pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_pole_gain_and_phase(ratio):
    print(f"checking the pole at {ratio} f_p")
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


@pytest.mark.parametrize("a3", [-0.084, 0.05])
def test_track_fit_recovers_gain_cubic_and_pole(a3):
    print(f"fitting a track record of a3 = {a3}")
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
    print("checking an output that leads its source")
    with pytest.raises(ValueError):
        phenda.fit_track(-0.2j, 0.15 * np.exp(-1j * math.pi / 2 + 0.1j), 1e-5, FREQUENCY)


# hold

def test_held_sample_is_the_track_delayed_by_the_aperture():
    print("checking that t_a delays the held sample")
    model = parameters(a3=-0.08, aperture=2.9e-10)
    held = phenda.held(model, INSTANTS, 0.2, FREQUENCY)
    assert held == pytest.approx(phenda.tracked(model, INSTANTS + 2.9e-10, 0.2, FREQUENCY), abs=1e-15)


def block_steps(model):
    """Tracked level, slope and held minus tracked value of each step of the sampler plan."""
    steps, _ = bench.sampler_plan()
    lead = bench.TRACKED_LEAD
    level = np.array([step.level - step.slope * lead for step in steps])
    slope = np.array([step.slope for step in steps])
    held_level = level + model.aperture * slope
    return level, slope, held_level + phenda.pedestal(model, held_level) - level


@pytest.mark.parametrize("p1, p3, aperture", [(-0.017, 0.016, 280e-12), (0.004, -0.03, 90e-12)])
def test_pedestal_fit_recovers_known_terms(p1, p3, aperture):
    print(f"fitting the block records of p1 = {p1}, p3 = {p3}, t_a = {aperture}")
    known = parameters(p0=2e-4, p1=p1, p3=p3, aperture=aperture)
    p0, fitted_p1, fitted_p3, fitted_aperture, residual = phenda.fit_pedestal(*block_steps(known))
    assert p0 == pytest.approx(2e-4, rel=1e-6)
    assert fitted_p1 == pytest.approx(p1, rel=1e-6)
    assert fitted_p3 == pytest.approx(p3, rel=1e-6)
    assert fitted_aperture == pytest.approx(aperture, rel=1e-6)
    assert residual < 1e-12


def test_pedestal_fit_needs_matching_values():
    print("checking pedestal fits on records that cannot give four terms")
    with pytest.raises(ValueError):
        phenda.fit_pedestal(np.zeros(10), np.zeros(10), np.zeros(9))
    with pytest.raises(ValueError):
        phenda.fit_pedestal(np.zeros(10), np.ones(10), np.zeros(10))
    with pytest.raises(ValueError):
        phenda.fit_pedestal(np.linspace(-0.2, 0.2, 10), np.zeros(10), np.zeros(10))


def test_noise_of_both_hold_capacitors_and_the_buffer():
    print("checking kT/C and the buffer noise")
    quiet = parameters(temperature=300.0, hold_capacitance=400e-15)
    sampled = 2 * 1.380649e-23 * 300 / 400e-15
    assert phenda.noise_rms(quiet) == pytest.approx(math.sqrt(sampled), rel=1e-9)
    noisy = parameters(temperature=300.0, hold_capacitance=400e-15, buffer_noise=150e-6)
    assert phenda.noise_rms(noisy) == pytest.approx(math.sqrt(sampled + 150e-6 ** 2), rel=1e-9)


def test_excess_noise_takes_out_the_ktc_noise():
    print("checking the buffer noise from a track noise integral")
    sampled = 2 * 1.380649e-23 * 300.15 / 408e-15
    integrated = math.sqrt(sampled + 153e-6 ** 2)
    assert phenda.excess_noise(integrated, 300.15, 408e-15) == pytest.approx(153e-6, rel=1e-9)


def test_noise_below_ktc_fails():
    print("checking a track noise below kT/C")
    with pytest.raises(ValueError, match="below the kT/C"):
        phenda.excess_noise(100e-6, 300.15, 408e-15)


def test_noise_is_seeded_and_off_without_a_generator():
    print("checking the seeded noise")
    model = parameters(buffer_noise=150e-6)
    instants = 53.44e-9 + 5e-9 * np.arange(4096)
    first = phenda.held(model, instants, 0.2, FREQUENCY, generator=np.random.default_rng(1))
    second = phenda.held(model, instants, 0.2, FREQUENCY, generator=np.random.default_rng(1))
    quiet = phenda.held(model, instants, 0.2, FREQUENCY)
    assert np.array_equal(first, second)
    assert np.std(first - quiet) == pytest.approx(phenda.noise_rms(model), rel=0.05)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    print("writing and reading a parameter file")
    model = parameters(a3=-0.084, p1=-0.017, p3=0.016, aperture=2.8e-10, v_res=-6e-4, buffer_noise=1.5e-4)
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
    lambda lines: [line.replace("hold_capacitance = 4e-13", "hold_capacitance = 0") for line in lines],
])
def test_garbled_parameter_file_fails(tmp_path, change):
    print("reading a garbled parameter file")
    path = tmp_path / "phenda.params"
    phenda.write_parameters(path, parameters())
    lines = path.read_text().splitlines()
    changed = change(lines)
    assert changed != lines
    path.write_text("\n".join(changed) + "\n")
    with pytest.raises(ValueError):
        phenda.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    print("reading a missing parameter file")
    with pytest.raises(OSError):
        phenda.read_parameters(tmp_path / "absent.params")


# bench records

OFFSET = -0.5e-3
WEIGHTS = tuple(-0.98e-3 * (1 << bit) for bit in range(trim.BITS))
SOURCE = bench.Source(common_mode=0.944, resistance=160.0, capacitance=218e-15)
KNOWN = parameters(gain=0.77, a3=-0.084, pole_hz=1.0e9, p0=2e-6, p1=-0.017, p3=0.016, aperture=2.8e-10,
                   buffer_noise=150e-6, temperature=300.15, hold_capacitance=408e-15)
STRONG_PEDESTAL = dataclasses.replace(KNOWN, p3=0.05)


def swapped_pedestal(model):
    return dataclasses.replace(model, p0=-model.p0, p1=-model.p1, p3=-model.p3)


def write_table(path, names, columns, scale="time"):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def whole_samples(model):
    edges = bench.FIRST_FALLING_EDGE + bench.PERIOD * np.arange(bench.COUNT)
    return phenda.held(model, edges - bench.TRACKED_LEAD, bench.AMPLITUDE, bench.FREQUENCY)


def write_held(folder, samples, stop=bench.HELD_STOP):
    """A whole-circuit record that holds each sample from its read instant."""
    edges = bench.FIRST_FALLING_EDGE + bench.PERIOD * np.arange(bench.COUNT)
    time = np.concatenate([[0.0], edges + bench.HELD_DELAY, [stop]])
    output = np.concatenate([[samples[0]], samples, [samples[-1]]])
    write_table(folder / "held.dat", ["v(outp,outn)"], [time, output])


def write_blocks(folder, model):
    """Block records of a circuit whose blocks behave exactly as the model, as the runs write them."""
    time = np.arange(0, bench.TRACK_STOP + 1e-12, 5e-12)
    source = bench.AMPLITUDE * np.sin(2 * math.pi * bench.FREQUENCY * time)
    output = phenda.tracked(model, time, bench.AMPLITUDE, bench.FREQUENCY) - 5e-4
    write_table(folder / "track.dat", ["v(outp,outn)", "v(srcp,srcn)"], [time, output, source])

    frequency = np.logspace(4, 11, 141)
    density = phenda.noise_rms(model) / math.sqrt(frequency[-1] - frequency[0])
    write_table(folder / "noise.dat", ["onoise_spectrum"], [frequency, np.full_like(frequency, density)],
                scale="frequency")

    codes = [trim.MID_CODE] + [trim.MID_CODE ^ (1 << bit) for bit in range(trim.BITS)]
    weights_mv = [weight * 1e3 for weight in WEIGHTS]
    levels = [trim.held_output(code, OFFSET * 1e3, weights_mv) * 1e-3 for code in codes]
    injected = 2 * SOURCE.resistance * bench.INJECTED_CURRENT
    levels += [OFFSET + injected, OFFSET - injected]
    write_table(folder / "output_dc.dat", ["v(bufp,bufn)", "common"],
                [np.arange(len(levels), dtype=float), levels, np.full(len(levels), SOURCE.common_mode)],
                scale="v-sweep")
    frequency = np.logspace(8, 9, 5)
    write_table(folder / "output_ac.dat", ["susceptance", "conductance"],
                [frequency, math.pi * frequency * SOURCE.capacitance, np.full(5, 0.5 / SOURCE.resistance)],
                scale="frequency")

    steps, _ = bench.sampler_plan()
    rows = [(0.0, 0.0)]
    for step in steps:
        instant = step.edge - bench.TRACKED_LEAD
        for offset in (-bench.SLOPE_STEP, 0.0, bench.SLOPE_STEP):
            rows.append((instant + offset, step.level + step.slope * (offset - bench.TRACKED_LEAD)))
        held_level = step.level + step.slope * (model.aperture - bench.TRACKED_LEAD)
        rows.append((step.edge + bench.HELD_DELAY, held_level + float(phenda.pedestal(model, held_level))))
    rows.append((bench.sampler_stop(), rows[-1][1]))
    write_table(folder / "sampler.dat", ["v(outp,outn)"], list(zip(*rows)))

    frequency = np.logspace(7, 8, 5)
    write_table(folder / "hold.dat", ["susceptance", "conductance"],
                [frequency, math.pi * frequency * model.hold_capacitance, np.full(5, 5e-7)],
                scale="frequency")


def write_records(folder, block=KNOWN, whole=None):
    write_blocks(folder, block)
    write_held(folder, whole_samples(block if whole is None else whole))


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_bench_recovers_a_known_circuit(tmp_path, capsys):
    print("running the figures on the records of a known circuit")
    write_records(tmp_path)
    bench.figures(str(tmp_path), 300.15)
    figures = printed(capsys)
    assert figures["gain"] == pytest.approx(0.77, rel=1e-4)
    assert figures["a3"] == pytest.approx(-0.084, rel=1e-3)
    assert figures["pole_hz"] == pytest.approx(1.0e9, rel=1e-3)
    assert figures["p0"] == pytest.approx(2e-6, rel=1e-3)
    assert figures["p1"] == pytest.approx(-0.017, rel=1e-3)
    assert figures["p3"] == pytest.approx(0.016, rel=1e-3)
    assert figures["aperture"] == pytest.approx(2.8e-10, rel=1e-4)
    assert figures["hold_capacitance"] == pytest.approx(408e-15, rel=1e-6)
    assert figures["buffer_noise"] == pytest.approx(150e-6, rel=1e-4)
    assert figures["noise_uvrms"] == pytest.approx(phenda.noise_rms(KNOWN) * 1e6, rel=1e-4)
    assert figures["buffer_resistance_ohm"] == pytest.approx(160.0, rel=1e-6)
    assert figures["buffer_capacitance_ff"] == pytest.approx(218.0, rel=1e-6)
    assert figures["buffer_common_mode_v"] == pytest.approx(0.944, rel=1e-9)
    for bit, weight in enumerate(WEIGHTS):
        assert figures[f"weight{bit}_mv"] == pytest.approx(weight * 1e3, rel=1e-6)

    found = trim.trim((OFFSET + 2e-6) * 1e3, [weight * 1e3 for weight in WEIGHTS], 0.0, 0.0)
    assert figures["trim_code"] == found.code
    assert figures["v_res"] == pytest.approx(
        trim.held_output(found.code, OFFSET * 1e3, [weight * 1e3 for weight in WEIGHTS]) * 1e-3, rel=1e-6)

    assert figures["agreement_db"] < 0.01
    assert figures["track_hd3_dbc"] == pytest.approx(analytic_hd3_db(KNOWN, 0.2, bench.FREQUENCY), abs=0.05)
    assert figures["transistor_sfdr_dbc"] == pytest.approx(figures["model_sfdr_128_dbc"], abs=0.01)
    assert figures["transistor_gain_db"] == pytest.approx(figures["model_gain_db"], abs=1e-4)
    assert phenda.read_parameters(tmp_path / "phenda.params").aperture == pytest.approx(2.8e-10, rel=1e-4)


@pytest.mark.parametrize("extra", [0.25, 0.5, 1.0])
def test_extra_hd3_spur_gives_its_agreement(tmp_path, capsys, extra):
    print(f"adding {extra} of the model's HD3 to the transistor record")
    write_records(tmp_path)
    samples = whole_samples(KNOWN)
    third = spectrum.harmonic_bin(bench.SIGNAL_BIN, 3, bench.COUNT)
    bins = np.zeros(bench.COUNT // 2 + 1, dtype=complex)
    bins[third] = np.fft.rfft(samples)[third]
    write_held(tmp_path, samples + extra * np.fft.irfft(bins, bench.COUNT))
    bench.figures(str(tmp_path), 300.15)
    figures = printed(capsys)
    assert figures["agreement_db"] == pytest.approx(20 * math.log10(1 + extra), abs=0.01)


def test_long_record_sfdr_follows_a_known_a3(tmp_path, capsys):
    print("checking sfdr_dbc of a known a3 against its analytic value")
    quiet = dataclasses.replace(KNOWN, p0=0.0, p1=0.0, p3=0.0)
    write_records(tmp_path, quiet)
    bench.figures(str(tmp_path), 300.15)
    figures = printed(capsys)
    assert figures["sfdr_dbc"] == pytest.approx(-analytic_hd3_db(quiet, bench.AMPLITUDE, LONG_FREQUENCY), abs=0.5)


@pytest.mark.parametrize("block, whole", [
    (KNOWN, dataclasses.replace(KNOWN, a3=2 * KNOWN.a3)),
    (STRONG_PEDESTAL, swapped_pedestal(STRONG_PEDESTAL)),
])
def test_bench_catches_a_circuit_unlike_its_blocks(tmp_path, capsys, block, whole):
    print("comparing block records with a whole circuit that differs from them")
    write_records(tmp_path, block, whole)
    bench.figures(str(tmp_path), 300.15)
    assert printed(capsys)["agreement_db"] > 3.0


BLOCK_RECORDS = ["held.dat", "track.dat", "noise.dat", "output_dc.dat", "output_ac.dat", "sampler.dat", "hold.dat"]


@pytest.mark.parametrize("name", BLOCK_RECORDS)
def test_bench_fails_on_a_missing_record(tmp_path, name):
    print(f"running the figures without {name}")
    write_records(tmp_path)
    os.remove(tmp_path / name)
    with pytest.raises(spectrum.MeasurementError, match="no such file"):
        bench.figures(str(tmp_path), 300.15)


@pytest.mark.parametrize("name", BLOCK_RECORDS)
def test_bench_fails_on_a_garbled_record(tmp_path, name):
    print(f"running the figures with a garbled {name}")
    write_records(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled_step.dat"), tmp_path / name)
    with pytest.raises(spectrum.MeasurementError):
        bench.figures(str(tmp_path), 300.15)


@pytest.mark.parametrize("name, stop", [("held.dat", bench.HELD_STOP), ("sampler.dat", bench.sampler_stop()),
                                        ("track.dat", bench.TRACK_STOP)])
def test_bench_fails_on_a_record_that_ends_early(tmp_path, name, stop):
    print(f"running the figures with {name} cut before {stop:.4g} s")
    write_records(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < stop - 1e-9]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(spectrum.MeasurementError):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_a_sampler_that_does_not_track(tmp_path):
    print("running the figures on a sampler record that stays at zero")
    write_records(tmp_path)
    write_table(tmp_path / "sampler.dat", ["v(outp,outn)"],
                [np.linspace(0.0, bench.sampler_stop(), 100), np.zeros(100)])
    with pytest.raises(spectrum.MeasurementError, match="tracks"):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_a_short_noise_record(tmp_path):
    print("running the figures on a noise record that stops at 10 GHz")
    write_records(tmp_path)
    frequency = np.logspace(4, 10, 121)
    write_table(tmp_path / "noise.dat", ["onoise_spectrum"], [frequency, np.full(121, 1e-9)], scale="frequency")
    with pytest.raises(spectrum.MeasurementError, match="spans"):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_noise_below_ktc(tmp_path):
    print("running the figures on a track noise below kT/C")
    write_records(tmp_path, dataclasses.replace(KNOWN, buffer_noise=0.0))
    frequency = np.logspace(4, 11, 141)
    write_table(tmp_path / "noise.dat", ["onoise_spectrum"], [frequency, np.full(141, 1e-10)], scale="frequency")
    with pytest.raises(ValueError, match="below the kT/C"):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_a_hold_node_that_is_not_a_capacitor(tmp_path):
    print("running the figures on a hold node whose susceptance does not grow with frequency")
    write_records(tmp_path)
    frequency = np.logspace(7, 8, 5)
    write_table(tmp_path / "hold.dat", ["susceptance", "conductance"], [frequency, np.full(5, 1e-5), np.zeros(5)],
                scale="frequency")
    with pytest.raises(spectrum.MeasurementError, match="moves"):
        bench.figures(str(tmp_path), 300.15)


def test_bench_fails_on_an_output_sweep_with_missing_points(tmp_path):
    print("running the figures on an output sweep that stops early")
    write_records(tmp_path)
    path = tmp_path / "output_dc.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spectrum.MeasurementError, match="output sweep"):
        bench.figures(str(tmp_path), 300.15)


# run logs

def test_bench_fails_on_a_failed_run_log(tmp_path):
    print("reading a log that stopped on a time step")
    shutil.copy(os.path.join(CASES, "model_held_timestep.log"), tmp_path / "held.log")
    with pytest.raises(bench.BenchError):
        bench.read_log(str(tmp_path), "held")


def test_bench_fails_on_a_missing_log(tmp_path):
    print("reading a missing log")
    with pytest.raises(bench.BenchError):
        bench.read_log(str(tmp_path), "track")


def test_bench_reads_a_clean_log(tmp_path):
    print("reading a clean log")
    text = open(os.path.join(CASES, "model_held_timestep.log")).read()
    clean = "\n".join(line for line in text.splitlines() if "Timestep" not in line and "aborted" not in line)
    (tmp_path / "held.log").write_text(clean)
    bench.read_log(str(tmp_path), "held")


# runs

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


def fake_run(folder, name, needs=(), check=None):
    def write():
        if check is not None:
            check()
        path = folder / f"{name}.sp"
        path.write_text(f"* {name}\n")
        return str(path)
    return bench.Run(name, needs, write)


def test_runs_fail_on_a_simulator_error(tmp_path, monkeypatch):
    print("running a simulator that exits with 3")
    fake_ngspice(tmp_path, "echo run $2; exit 3")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="exited with 3"):
        bench.run_all(str(tmp_path), [fake_run(tmp_path, "held"), fake_run(tmp_path, "buffer")])


def test_runs_fail_on_an_error_in_the_log(tmp_path, monkeypatch):
    print("running a simulator that logs an error and exits with 0")
    fake_ngspice(tmp_path, "echo 'Error: no such vector v(outp)'")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.run_all(str(tmp_path), [fake_run(tmp_path, "held")])


def test_runs_start_after_the_runs_that_they_need(tmp_path, monkeypatch):
    print("checking that a run's deck is written after the runs it needs have ended")
    fake_ngspice(tmp_path, 'sleep 0.3; touch "$(basename "$2" .sp).done"')
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")

    def output_ended():
        assert (tmp_path / "output.done").exists()

    runs = [fake_run(tmp_path, "held"), fake_run(tmp_path, "output"),
            fake_run(tmp_path, "sampler", ("output",), output_ended),
            fake_run(tmp_path, "hold", ("output",), output_ended)]
    bench.run_all(str(tmp_path), runs, most=2)
    assert all((tmp_path / f"{run.name}.done").exists() for run in runs)


def test_runs_fail_on_a_need_that_is_not_planned(tmp_path, monkeypatch):
    print("checking a run that needs a run that is not planned")
    fake_ngspice(tmp_path, "exit 0")
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="not planned"):
        bench.run_all(str(tmp_path), [fake_run(tmp_path, "sampler", ("output",))])


# environment

def test_bench_needs_its_environment(monkeypatch):
    print("running the bench without signoff's folders")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_bench_fails_without_its_temperature(tmp_path, monkeypatch, capsys):
    print("running the bench without SIGNOFF_TEMP")
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
