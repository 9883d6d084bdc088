# Bench measurement tests

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def single_pole_step(tau, gain=1.0, step_time=1e-9, stop=8e-9, points=20000, edge=20e-12):
    time = np.linspace(0, stop, points)
    stimulus = np.clip((time - step_time) / edge, 0, 1)
    elapsed = np.clip(time - step_time, 0, None)
    response = gain * (1 - np.exp(-elapsed / tau)) * (time > step_time)
    return time, response, stimulus


def write_table(path, names, columns, scale="time"):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# bandwidth

def test_bandwidth_of_single_pole():
    tau = 120e-12
    time, response, stimulus = single_pole_step(tau, gain=0.84)
    bandwidth = measure.bandwidth_from_step(time, response, stimulus, 0.5e-9, 7.5e-9)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)


def test_bandwidth_scales_with_pole():
    time, slow, stimulus = single_pole_step(240e-12)
    _, fast, _ = single_pole_step(120e-12)
    ratio = (measure.bandwidth_from_step(time, fast, stimulus, 0.5e-9, 7.5e-9)
             / measure.bandwidth_from_step(time, slow, stimulus, 0.5e-9, 7.5e-9))
    assert ratio == pytest.approx(2.0, rel=0.05)


def test_bandwidth_of_falling_step():
    time, response, stimulus = single_pole_step(120e-12)
    bandwidth = measure.bandwidth_from_step(time, -response, -stimulus, 0.5e-9, 7.5e-9)
    assert bandwidth == pytest.approx(1 / (2 * math.pi * 120e-12), rel=0.03)


def test_bandwidth_needs_a_step():
    time = np.linspace(0, 8e-9, 1000)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth_from_step(time, flat, flat, 0.5e-9, 7.5e-9)


def test_bandwidth_window_outside_record():
    time, response, stimulus = single_pole_step(120e-12)
    with pytest.raises(measure.MeasurementError):
        measure.bandwidth_from_step(time, response, stimulus, 0.5e-9, 9e-9)


# settling

def test_settle_time_of_exponential():
    tau = 100e-12
    time, response, _ = single_pole_step(tau, gain=0.4, stop=10e-9)
    settle = measure.settle_time(time, response, 1e-9, 1e-3)
    assert settle == pytest.approx(tau * math.log(0.4 / 1e-3), rel=0.02)


def test_settle_time_of_negative_step():
    tau = 100e-12
    time, response, _ = single_pole_step(tau, gain=-0.4, stop=10e-9)
    settle = measure.settle_time(time, response, 1e-9, 1e-3)
    assert settle == pytest.approx(tau * math.log(0.4 / 1e-3), rel=0.02)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 10e-9, 10001)
    response = np.where(time > 1e-9, 0.4, 0.0)
    response = response + np.where((time > 3e-9) & (time < 3.5e-9), 5e-3, 0.0)
    settle = measure.settle_time(time, response, 1e-9, 1e-3)
    assert settle == pytest.approx(2.5e-9, abs=2e-12)


def test_settle_time_never_settles():
    time = np.linspace(0, 10e-9, 1001)
    ramp = time * 1e8
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, ramp, 1e-9, 1e-3, final=2.0)


# pedestal

def test_pedestal_spread_sign_and_order():
    tracked = [0.0, 0.1, 0.2]
    held = [0.001, 0.103, 0.202]
    spread, pedestal = measure.pedestal_spread(tracked, held)
    assert spread == pytest.approx(2e-3)
    assert list(pedestal) == pytest.approx([1e-3, 3e-3, 2e-3])
    spread_reversed, _ = measure.pedestal_spread(tracked[::-1], held[::-1])
    assert spread_reversed == pytest.approx(2e-3)


def test_pedestal_needs_pairs():
    with pytest.raises(measure.MeasurementError):
        measure.pedestal_spread([0.0, 0.1], [0.0])


# spectrum

def sine_record(spurs, amplitude=0.2, count=128, signal_bin=63):
    index = np.arange(count)
    samples = amplitude * np.sin(2 * math.pi * signal_bin * index / count + 0.3)
    for spur_bin, dbc in spurs:
        samples = samples + amplitude * 10 ** (dbc / 20) * np.sin(2 * math.pi * spur_bin * index / count)
    return samples


def test_sfdr_of_known_harmonic():
    sfdr, amplitude = measure.spectrum_figures(sine_record([(61, -50.0)]), 63)
    assert sfdr == pytest.approx(50.0, abs=0.05)
    assert amplitude == pytest.approx(0.2, rel=1e-6)


def test_sfdr_picks_the_largest_spur_in_either_order():
    first = measure.spectrum_figures(sine_record([(61, -50.0), (3, -60.0)]), 63)[0]
    second = measure.spectrum_figures(sine_record([(61, -60.0), (3, -50.0)]), 63)[0]
    assert first == pytest.approx(50.0, abs=0.05)
    assert second == pytest.approx(50.0, abs=0.05)


def test_sfdr_ignores_dc():
    sfdr, _ = measure.spectrum_figures(sine_record([(61, -70.0)]) + 0.5, 63)
    assert sfdr == pytest.approx(70.0, abs=0.05)


def test_sfdr_rejects_a_bin_outside_the_record():
    with pytest.raises(measure.MeasurementError):
        measure.spectrum_figures(sine_record([]), 64)



# input device headroom

def headroom_columns(time, dips):
    """V_DS of 0.40 V over V_DSAT of 0.15 V on both sides, with V_DS dips as {side: (time, volts)}."""
    columns = {"vds_pos": np.full_like(time, 0.40), "vdsat_pos": np.full_like(time, 0.15),
               "vds_neg": np.full_like(time, 0.40), "vdsat_neg": np.full_like(time, 0.15)}
    for side, (start, volts) in dips.items():
        columns[f"vds_{side}"][(time >= start) & (time < start + 1e-9)] = volts
    return columns


def test_headroom_of_known_record():
    time = np.linspace(0, 700e-9, 7001)
    columns = headroom_columns(time, {"pos": (300e-9, 0.19)})
    assert measure.triode_margin(time, columns, 51e-9, 690e-9) == pytest.approx(0.04)


def test_headroom_is_negative_in_triode():
    time = np.linspace(0, 700e-9, 7001)
    columns = headroom_columns(time, {"neg": (300e-9, 0.12)})
    assert measure.triode_margin(time, columns, 51e-9, 690e-9) == pytest.approx(-0.03)


@pytest.mark.parametrize("low, high", [("pos", "neg"), ("neg", "pos")])
def test_headroom_takes_the_worse_side_in_either_order(low, high):
    time = np.linspace(0, 700e-9, 7001)
    columns = headroom_columns(time, {low: (200e-9, 0.20), high: (400e-9, 0.30)})
    assert measure.triode_margin(time, columns, 51e-9, 690e-9) == pytest.approx(0.05)


def test_headroom_ignores_the_start_before_the_record():
    time = np.linspace(0, 700e-9, 7001)
    columns = headroom_columns(time, {"pos": (10e-9, 0.0)})
    assert measure.triode_margin(time, columns, 51e-9, 690e-9) == pytest.approx(0.25)


def test_settled_headroom_leaves_out_the_track_edge():
    time = np.linspace(0, 700e-9, 70001)
    columns = headroom_columns(time, {"pos": (100.0e-9, 0.10), "neg": (102.0e-9, 0.22)})
    assert measure.triode_margin(time, columns, 51e-9, 690e-9) == pytest.approx(-0.05)
    settled = measure.triode_margin(time, columns, 100e-9, 690e-9, track_window=(1.0e-9, 2.5e-9))
    assert settled == pytest.approx(0.07)


def test_headroom_record_ending_early_fails():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(measure.MeasurementError):
        measure.triode_margin(time, headroom_columns(time, {}), 51e-9, 690e-9)


def write_sfdr_records(folder, headroom_names=measure.HEADROOM_COLUMNS, stop=700e-9, headroom_stop=700e-9):
    time = np.linspace(0, stop, int(round(stop / 1e-11)) + 1)
    held = np.interp(time, measure.hold_instants(51e-9, 128), 0.77 * sine_record([(61, -55.0)]))
    write_table(folder / "sfdr.dat", ["v(outp,outn)"], [time, held])
    time = np.linspace(0, headroom_stop, int(round(headroom_stop / 1e-11)) + 1)
    columns = headroom_columns(time, {"neg": (333e-9, 0.21), "pos": (400.9e-9, 0.17)})
    write_table(folder / "headroom.dat", list(headroom_names), [time] + [columns[name] for name in measure.HEADROOM_COLUMNS])


def test_sfdr_command_prints_the_headroom(tmp_path, capsys, monkeypatch):
    write_sfdr_records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "headroom_mv") == pytest.approx(20.0)
    assert figure(printed, "headroom_settled_mv") == pytest.approx(60.0)
    assert figure(printed, "sfdr_dbc") == pytest.approx(55.0, abs=0.1)
    assert figure(printed, "gain_db") == pytest.approx(20 * math.log10(0.77), abs=0.01)


def test_sfdr_command_without_headroom_record_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path)
    os.remove(tmp_path / "headroom.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


def test_sfdr_command_with_a_renamed_headroom_column_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path, ["vds_pos", "vdsat_pos", "vds_neg", "vdsat"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


def test_sfdr_command_on_garbled_headroom_record_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path)
    with open(tmp_path / "headroom.dat", "a") as handle:
        handle.write("7.1e-07 0.4 nan? 0.4 0.15\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


# calibration

def calibration_columns(code, done_time, vdd=1.2):
    time = np.linspace(0, 200e-9, 4001)
    columns = {"v(done)": np.where(time >= done_time, vdd, 0.0), "v(vdd)": np.full_like(time, vdd)}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    return time, columns


@pytest.mark.parametrize("code", [1, 41, 62])
def test_calibration_code_bit_order(code):
    time, columns = calibration_columns(code, 111.1e-9)
    _, _, decoded = measure.calibration_figures(time, columns, 12e-9)
    assert decoded == code


def test_calibration_cycles():
    time, columns = calibration_columns(32, 111.1e-9)
    done_time, cycles, _ = measure.calibration_figures(time, columns, 12e-9)
    assert done_time == pytest.approx(111.1e-9, abs=0.1e-9)
    assert cycles == 20


def test_calibration_without_done_fails():
    time, columns = calibration_columns(32, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.calibration_figures(time, columns, 12e-9)


# files

def test_table_round_trip(tmp_path):
    path = tmp_path / "table.dat"
    write_table(path, ["v(a)"], [[0.0, 1.0, 2.0, 3.0], [0.5, 0.6, 0.7, 0.8]])
    time, columns = measure.read_table(str(path), ["v(a)"])
    assert list(time) == [0.0, 1.0, 2.0, 3.0]
    assert list(columns["v(a)"]) == pytest.approx([0.5, 0.6, 0.7, 0.8])


def test_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(str(tmp_path / "absent.dat"), ["v(a)"])


def test_table_missing_column(tmp_path):
    path = tmp_path / "table.dat"
    write_table(path, ["v(a)"], [[0.0, 1.0, 2.0, 3.0], [0.5, 0.6, 0.7, 0.8]])
    with pytest.raises(measure.MeasurementError):
        measure.read_table(str(path), ["v(b)"])


def test_table_garbled_case():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "garbled_step.dat"), ["v(outp,outn)"])


def test_table_truncated_case():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "truncated_step.dat"), ["v(outp,outn)"])


def test_step_command_on_known_record(tmp_path, capsys, monkeypatch):
    tau = 100e-12
    time = np.linspace(0, 70e-9, 70001)
    elapsed = np.clip(time - 41.2e-9, 0, None)
    response = -0.2 + 0.4 * (1 - np.exp(-elapsed / tau)) * (time > 41.2e-9)
    write_table(tmp_path / "step.dat", ["v(outp,outn)"], [time, response])
    write_stress(tmp_path, {})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("settle_ns = ")[1].split()[0])
    assert value == pytest.approx(tau * math.log(0.4 / 1e-3) * 1e9, rel=0.02)
    assert figure(printed, "stress_max_v") == pytest.approx(1.2)


# device stress

def write_stress(folder, spikes, stop=70e-9):
    """Quiet sampler nodes at 0 V and vdd at 1.2 V, plus spikes as {column: (time, volts)}."""
    time = np.linspace(0, stop, 7001)
    names = measure.stress_columns()
    columns = [time]
    for name in names:
        column = np.full_like(time, 1.2 if name == "v(vdd)" else 0.0)
        if name in spikes:
            start, volts = spikes[name]
            column[(time >= start) & (time < start + 0.1e-9)] = volts
        columns.append(column)
    write_table(folder / "stress.dat", names, columns)


def figure(printed, name):
    return float(printed.split(f"{name} = ")[1].split()[0])


def test_stress_columns_cover_both_sides():
    columns = measure.stress_columns()
    assert "v(xdut.xsam.boostp)" in columns and "v(xdut.xsam.boostn)" in columns
    assert "v(xdut.bufn)" in columns and "v(outp)" in columns


@pytest.mark.parametrize("large, small", [("p", "n"), ("n", "p")])
def test_stress_takes_the_worse_side(tmp_path, large, small):
    write_stress(tmp_path, {f"v(xdut.xsam.boost{large})": (60e-9, 1.9),
                            f"v(xdut.xsam.boost{small})": (61e-9, 1.5)})
    time, columns = measure.read_table(str(tmp_path / "stress.dat"), measure.stress_columns())
    window = (time >= measure.OVER_RANGE[0]) & (time <= measure.OVER_RANGE[1])
    stress = measure.device_stress(columns, window)
    assert stress["switch"] == pytest.approx(1.9)
    assert stress["cascode"] == pytest.approx(1.9)
    assert stress["release_n"] == pytest.approx(0.0)
    assert stress["off"] == pytest.approx(1.2)


def test_stress_reads_topplate_against_boost(tmp_path):
    write_stress(tmp_path, {"v(xdut.xsam.topn)": (55e-9, 2.3), "v(xdut.xsam.gatepn)": (55e-9, 2.3),
                            "v(xdut.xsam.boostn)": (55e-9, 0.6)})
    time, columns = measure.read_table(str(tmp_path / "stress.dat"), measure.stress_columns())
    window = (time >= measure.OVER_RANGE[0]) & (time <= measure.OVER_RANGE[1])
    stress = measure.device_stress(columns, window)
    assert stress["topplate"] == pytest.approx(2.3 - 0.6)
    assert stress["charge"] == pytest.approx(2.3 - 0.6)
    assert stress["switch"] == pytest.approx(0.6)


def test_stress_ignores_spikes_before_the_over_range_input(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 70e-9, 7001)
    write_table(tmp_path / "step.dat", ["v(outp,outn)"], [time, np.where(time > 41.2e-9, 0.2, -0.2)])
    write_stress(tmp_path, {"v(xdut.xsam.midp)": (30e-9, -1.0), "v(xdut.xsam.midn)": (65e-9, -0.4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "stress_cascode_v") == pytest.approx(1.6)
    assert figure(printed, "stress_max_v") == pytest.approx(1.6)


def test_stress_record_missing_a_node_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 70e-9, 7001)
    write_table(tmp_path / "step.dat", ["v(outp,outn)"], [time, np.where(time > 41.2e-9, 0.2, -0.2)])
    names = [name for name in measure.stress_columns() if name != "v(xdut.xsam.midn)"]
    write_table(tmp_path / "stress.dat", names, [time] + [np.zeros_like(time) for _ in names])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1


def test_stress_record_ending_early_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 70e-9, 7001)
    write_table(tmp_path / "step.dat", ["v(outp,outn)"], [time, np.where(time > 41.2e-9, 0.2, -0.2)])
    write_stress(tmp_path, {}, stop=50e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1


def test_step_command_on_garbled_record(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "garbled_step.dat"), tmp_path / "step.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1


def test_unknown_measurement():
    assert measure.main(["nothing"]) == 2


def clock_wave(time, vdd=1.2, first_edge=1e-9, period=5e-9):
    phase = np.mod(time - first_edge, period)
    return np.where(phase < period / 2, vdd, 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_calibrate_command_on_known_record(tmp_path, capsys, monkeypatch, sign):
    vdd = 1.2
    time = np.linspace(0, 180e-9, 180001)
    done = np.where(time >= 111e-9, vdd, 0.0)
    code = np.where(time >= 51.1e-9, 41, 32)
    elapsed = np.clip(time - 51.1e-9, 0, None)
    held = -0.7e-3 + np.where(time >= 51.1e-9, 5e-3 * np.exp(-elapsed / 0.8e-9), 5e-3)
    decision = np.where((time >= 44.3e-9) & (time < 60.3e-9), vdd, 0.0)
    names = (["v(outp,outn)", "v(done)", "v(vdd)", "v(inp,inn)", "v(short_en)", "v(clk)", "v(cmp_out)"]
             + [f"v(code{bit})" for bit in range(6)])
    columns = [
        time,
        held,
        done,
        np.full_like(time, vdd),
        sign * (np.where(time < 111e-9, 0.3e-3, 0.0) - np.where((time > 50e-9) & (time < 50.1e-9), 0.7e-3, 0.0)),
        vdd - done,
        clock_wave(time, vdd),
        decision,
    ] + [np.where(code >> bit & 1, vdd, 0.0) for bit in range(6)]
    write_table(tmp_path / "calibrate.dat", names, columns)
    write_preamp_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert int(float(figures["code"])) == 41
    assert int(float(figures["cycles"])) == 20
    assert float(figures["offset_mv"]) == pytest.approx(-0.7, abs=1e-6)
    assert float(figures["short_mv"]) == pytest.approx(0.4, abs=1e-6)
    assert float(figures["cmp_arrival_ns"]) == pytest.approx(3.3, abs=0.01)
    assert float(figures["cmp_arrival_any_ns"]) == pytest.approx(4.3, abs=0.01)
    assert float(figures["cmp_earliest_ns"]) == pytest.approx(3.3, abs=0.01)
    assert float(figures["settle_error_mv"]) == pytest.approx(expected_error(5, 0.8, 2.48 - 0.1, 7.48 - 0.1), rel=1e-2)
    assert float(figures["preamp_margin_mv"]) == pytest.approx(25.0)


def test_calibrate_command_without_comparator_column(tmp_path, monkeypatch):
    time = np.linspace(0, 180e-9, 1801)
    names = ["v(outp,outn)", "v(done)", "v(vdd)", "v(inp,inn)", "v(short_en)", "v(clk)"] + [f"v(code{bit})" for bit in range(6)]
    write_table(tmp_path / "calibrate.dat", names, [time] + [np.zeros_like(time)] * len(names))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


# decision timing

def test_crossing_times_of_a_triangle():
    time = np.linspace(0, 4, 401)
    signal = np.where(time < 2, time, 4 - time)
    crossings = measure.crossing_times(time, signal, 0.5)
    assert [up for _, up in crossings] == [True, False]
    assert crossings[0][0] == pytest.approx(0.5, abs=1e-9)
    assert crossings[1][0] == pytest.approx(3.5, abs=1e-9)


RISING = [1e-9, 6e-9, 11e-9, 16e-9]
HOLDS = [3.5e-9, 8.5e-9, 13.5e-9]


def test_decision_arrival_counts_from_the_cycle_start():
    arrivals = measure.decision_arrivals(RISING, HOLDS, [5.3e-9, 14.1e-9])
    assert [delay for _, delay in arrivals] == pytest.approx([4.3e-9, 3.1e-9], abs=1e-15)


def test_decision_after_the_next_edge_counts_in_full():
    arrivals = measure.decision_arrivals(RISING, HOLDS, [6.1e-9])
    assert arrivals[0][1] == pytest.approx(5.1e-9, abs=1e-15)


@pytest.mark.parametrize("events", [[5.3e-9, 14.9e-9], [14.9e-9, 5.3e-9]])
def test_latest_arrival_takes_the_later_in_either_order(events):
    arrivals = measure.decision_arrivals(RISING, HOLDS, events)
    assert measure.latest_arrival(arrivals, lambda hold: 2e-3, 1e-3) == pytest.approx(4.3e-9, abs=1e-15)


def test_latest_arrival_leaves_out_small_residues():
    arrivals = measure.decision_arrivals(RISING, HOLDS, [5.3e-9, 10.9e-9])
    held = {3.5e-9: 0.2e-3, 8.5e-9: -1.5e-3}
    assert measure.latest_arrival(arrivals, held.get, 1e-3) == pytest.approx(4.9e-9, abs=1e-15)
    assert measure.latest_arrival(arrivals, held.get, 0.0) == pytest.approx(4.9e-9, abs=1e-15)
    held = {3.5e-9: -1.5e-3, 8.5e-9: 0.2e-3}
    assert measure.latest_arrival(arrivals, held.get, 1e-3) == pytest.approx(4.3e-9, abs=1e-15)


@pytest.mark.parametrize("events", [[5.3e-9, 14.1e-9], [14.1e-9, 5.3e-9]])
def test_earliest_arrival_takes_the_sooner_in_either_order(events):
    arrivals = measure.decision_arrivals(RISING, HOLDS, events)
    assert measure.earliest_arrival(arrivals) == pytest.approx(3.1e-9, abs=1e-15)


def test_earliest_arrival_without_a_decision_fails():
    with pytest.raises(measure.MeasurementError):
        measure.earliest_arrival([])


def test_latest_arrival_without_a_large_residue_fails():
    arrivals = measure.decision_arrivals(RISING, HOLDS, [5.3e-9])
    with pytest.raises(measure.MeasurementError):
        measure.latest_arrival(arrivals, lambda hold: 0.5e-3, 1e-3)


def test_decision_before_any_hold_edge_fails():
    with pytest.raises(measure.MeasurementError):
        measure.decision_arrivals(RISING, HOLDS, [2e-9])


def exponential_codes(tau_first, tau_second, size_first, size_second):
    """Code 32 to 41 at 1 ns and 41 to 20 at 11 ns, with the tracked output settling after each."""
    time = np.linspace(0, 20e-9, 200001)
    code = np.where(time < 1e-9, 32, np.where(time < 11e-9, 41, 20))
    first = size_first * np.exp(-np.clip(time - 1e-9, 0, None) / tau_first)
    second = size_second * np.exp(-np.clip(time - 11e-9, 0, None) / tau_second)
    tracked = np.where(time < 11e-9, first, second)
    return time, tracked, code


def expected_error(size, tau, first, repeat):
    return abs(size) * (math.exp(-first / tau) - math.exp(-repeat / tau))


@pytest.mark.parametrize("order", [1, -1])
def test_settling_error_takes_the_worse_change_in_either_order(order):
    taus = (0.4e-9, 0.2e-9)[::order]
    time, tracked, code = exponential_codes(taus[0], taus[1], 8e-3, -6e-3)
    error = measure.settling_error(time, tracked, code, [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9], 0.0, 20e-9)
    expected = max(expected_error(8e-3, taus[0], 1.5e-9, 6.5e-9), expected_error(6e-3, taus[1], 1.5e-9, 6.5e-9))
    assert error == pytest.approx(expected, rel=1e-3)


def test_settling_error_skips_a_code_held_for_one_edge():
    time, tracked, code = exponential_codes(0.4e-9, 0.2e-9, 8e-3, -6e-3)
    code = np.where((time >= 5e-9) & (time < 11e-9), 33, code)
    error = measure.settling_error(time, tracked, code, [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9], 0.0, 20e-9)
    assert error == pytest.approx(expected_error(6e-3, 0.2e-9, 1.5e-9, 6.5e-9), rel=1e-3)


def test_settling_error_without_a_held_code_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.settling_error(time, np.zeros_like(time), np.full(time.size, 32), [5e-9], 0.0, 10e-9)


# preamplifier saturation margin

def preamp_columns(time, dips, enable_rise=17e-9, enable_fall=180e-9, vdd=1.2):
    """V_DS of 0.30 V over V_DSAT of 0.12 V on every device, with V_DS dips as {device: (time, volts)}."""
    columns = {"v(cmp_en)": np.where((time >= enable_rise) & (time < enable_fall), vdd, 0.0)}
    for device in measure.PREAMP_DEVICES:
        columns[f"vds_{device}"] = np.full_like(time, 0.30)
        columns[f"vdsat_{device}"] = np.full_like(time, 0.12)
    for device, (start, volts) in dips.items():
        columns[f"vds_{device}"][(time >= start) & (time < start + 1e-9)] = volts
    return columns


def test_preamp_margin_of_known_record():
    time = np.linspace(0, 200e-9, 20001)
    columns = preamp_columns(time, {"cascode_p": (90e-9, 0.16)})
    assert measure.saturation_margin(time, columns, 42e-9, 180e-9) == pytest.approx(0.04)


def test_preamp_margin_is_negative_in_triode():
    time = np.linspace(0, 200e-9, 20001)
    columns = preamp_columns(time, {"pair_n": (120e-9, 0.09)})
    assert measure.saturation_margin(time, columns, 42e-9, 180e-9) == pytest.approx(-0.03)


@pytest.mark.parametrize("low, high", [("pair_p", "cascode_n"), ("cascode_n", "pair_p")])
def test_preamp_margin_takes_the_worse_device_in_either_order(low, high):
    time = np.linspace(0, 200e-9, 20001)
    columns = preamp_columns(time, {low: (60e-9, 0.17), high: (150e-9, 0.19)})
    assert measure.saturation_margin(time, columns, 42e-9, 180e-9) == pytest.approx(0.05)


def test_search_window_leaves_out_the_start_and_the_end():
    time = np.linspace(0, 200e-9, 20001)
    columns = preamp_columns(time, {"pair_n": (20e-9, 0.0), "cascode_p": (185e-9, 0.0)})
    start, stop = measure.search_window(time, columns["v(cmp_en)"], 0.6)
    assert start == pytest.approx(42e-9, abs=0.02e-9)
    assert stop == pytest.approx(180e-9, abs=0.02e-9)
    assert measure.saturation_margin(time, columns, start, stop) == pytest.approx(0.18)


def test_search_window_without_cmp_en_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.search_window(time, np.zeros_like(time), 0.6)


def write_preamp_record(folder, names=measure.PREAMP_COLUMNS, dips=None, enable_fall=111e-9):
    time = np.linspace(0, 180e-9, 18001)
    columns = preamp_columns(time, dips or {"cascode_n": (80e-9, 0.145)}, enable_rise=5e-9, enable_fall=enable_fall)
    write_table(folder / "preamp.dat", list(names), [time] + [columns[name] for name in measure.PREAMP_COLUMNS])


def preamp_calibrate_record(folder, stop=180e-9):
    """The known calibrate record of test_calibrate_command_on_known_record, with a preamplifier record."""
    vdd = 1.2
    time = np.linspace(0, stop, int(round(stop / 1e-11)) + 1)
    done = np.where(time >= 111e-9, vdd, 0.0)
    code = np.where(time >= 51.1e-9, 41, 32)
    held = np.where(time >= 51.1e-9, 2e-3, 5e-3)
    decision = np.where((time >= 44.3e-9) & (time < 60.3e-9), vdd, 0.0)
    names = (["v(outp,outn)", "v(done)", "v(vdd)", "v(inp,inn)", "v(short_en)", "v(clk)", "v(cmp_out)"]
             + [f"v(code{bit})" for bit in range(6)])
    columns = [time, held, done, np.full_like(time, vdd), np.zeros_like(time), vdd - done,
               clock_wave(time, vdd), decision] + [np.where(code >> bit & 1, vdd, 0.0) for bit in range(6)]
    write_table(folder / "calibrate.dat", names, columns)


def test_calibrate_command_prints_the_preamp_margin(tmp_path, capsys, monkeypatch):
    preamp_calibrate_record(tmp_path)
    write_preamp_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 0
    assert figure(capsys.readouterr().out, "preamp_margin_mv") == pytest.approx(25.0)


def test_calibrate_command_without_preamp_record_fails(tmp_path, monkeypatch):
    preamp_calibrate_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


def test_calibrate_command_with_a_renamed_preamp_column_fails(tmp_path, monkeypatch):
    preamp_calibrate_record(tmp_path)
    names = [name.replace("vdsat_cascode_p", "vdsat_cascode") for name in measure.PREAMP_COLUMNS]
    write_preamp_record(tmp_path, names)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


def test_calibrate_command_on_garbled_preamp_record_fails(tmp_path, monkeypatch):
    preamp_calibrate_record(tmp_path)
    write_preamp_record(tmp_path)
    with open(tmp_path / "preamp.dat", "a") as handle:
        handle.write("1.81e-07 1.2 0.3 0.12 0.3 0.12 0.3 0.12 0.3 vdss?\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


# step records that cannot give a settling time

def write_step_records(folder, response, time):
    write_table(folder / "step.dat", ["v(outp,outn)"], [time, response])
    write_stress(folder, {})


def test_settle_time_of_a_dead_output_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.full_like(time, 0.3), 1e-9, 1e-3)


def test_settle_time_of_an_output_that_moved_before_the_step_fails():
    time, response, _ = single_pole_step(100e-12, gain=0.4, step_time=1e-9, stop=10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, response, 5e-9, 1e-3)


def test_step_command_on_a_dead_output_fails(tmp_path, capsys, monkeypatch):
    time = np.linspace(0, 70e-9, 70001)
    write_step_records(tmp_path, np.full_like(time, -0.2), time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_step_command_on_a_record_ending_before_the_window_fails(tmp_path, monkeypatch):
    time = np.linspace(0, 45e-9, 45001)
    elapsed = np.clip(time - 41.2e-9, 0, None)
    response = -0.2 + 0.4 * (1 - np.exp(-elapsed / 100e-12)) * (time > 41.2e-9)
    write_step_records(tmp_path, response, time)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1


@pytest.mark.parametrize("record", ["step.dat", "stress.dat"])
def test_step_command_without_a_record_fails(tmp_path, monkeypatch, record):
    time = np.linspace(0, 70e-9, 7001)
    write_step_records(tmp_path, np.where(time > 41.2e-9, 0.2, -0.2), time)
    os.remove(tmp_path / record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 1


@pytest.mark.parametrize("large, small", [("v(xdut.xsam.boostp)", "v(xdut.xsam.releasen)"),
                                          ("v(xdut.xsam.releasen)", "v(xdut.xsam.boostp)")])
def test_stress_takes_the_worse_device_in_either_order(tmp_path, capsys, monkeypatch, large, small):
    time = np.linspace(0, 70e-9, 7001)
    write_table(tmp_path / "step.dat", ["v(outp,outn)"], [time, np.where(time > 41.2e-9, 0.2, -0.2)])
    write_stress(tmp_path, {large: (60e-9, 1.61), small: (62e-9, 1.45)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "stress_max_v") == pytest.approx(1.61)
    release = 1.61 if large == "v(xdut.xsam.releasen)" else 1.45
    assert figure(printed, "stress_release_n_v") == pytest.approx(release)


# pedestal command

PEDESTAL_EDGES = 3.5e-9 + 5e-9 * (np.arange(5) * 4 + 7)


def write_pedestal_record(folder, pedestals, stop=121e-9, gain=0.8):
    """Five DC levels from -0.2 to 0.2 V changing at 41, 61, 81 and 101 ns, each holding its
    pedestal from its hold edge for half a period."""
    time = np.linspace(0, stop, int(round(stop / 1e-11)) + 1)
    level = gain * (-0.2 + 0.1 * np.searchsorted([41e-9, 61e-9, 81e-9, 101e-9], time))
    output = level.copy()
    for edge, pedestal in zip(PEDESTAL_EDGES, pedestals):
        output[(time >= edge) & (time < edge + 2.5e-9)] += pedestal
    write_table(folder / "pedestal.dat", ["v(outp,outn)"], [time, output])


@pytest.mark.parametrize("order", [1, -1])
def test_pedestal_command_on_known_record(tmp_path, capsys, monkeypatch, order):
    pedestals = [0.3e-3, -0.2e-3, 0.1e-3, 0.5e-3, -0.1e-3][::order]
    write_pedestal_record(tmp_path, pedestals)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pedestal"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "spread_mv") == pytest.approx(0.7, abs=1e-6)
    for index, pedestal in enumerate(pedestals):
        assert figure(printed, f"pedestal{index}_mv") == pytest.approx(pedestal * 1e3, abs=1e-6)


def test_pedestal_command_on_a_record_ending_before_the_last_level_fails(tmp_path, capsys, monkeypatch):
    write_pedestal_record(tmp_path, [0.3e-3, -0.2e-3, 0.1e-3, 0.5e-3, -0.1e-3], stop=119.5e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pedestal"]) == 1
    assert "spread_mv" not in capsys.readouterr().out


def test_pedestal_command_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pedestal"]) == 1


def test_pedestal_command_on_a_garbled_record_fails(tmp_path, monkeypatch):
    write_pedestal_record(tmp_path, [0.0] * 5)
    with open(tmp_path / "pedestal.dat", "a") as handle:
        handle.write("1.2101e-07 0.16 0.16\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pedestal"]) == 1


# sfdr command records

def test_sfdr_command_without_a_sine_record_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path)
    os.remove(tmp_path / "sfdr.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


def test_sfdr_command_on_a_garbled_sine_record_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path)
    lines = (tmp_path / "sfdr.dat").read_text().splitlines()
    lines[300] = "3.0e-09 0.1 0.2"
    (tmp_path / "sfdr.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


def test_sfdr_command_on_a_sine_record_ending_early_fails(tmp_path, capsys, monkeypatch):
    write_sfdr_records(tmp_path, stop=680e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1
    assert "sfdr_dbc" not in capsys.readouterr().out


def test_sfdr_command_on_a_headroom_record_ending_early_fails(tmp_path, monkeypatch):
    write_sfdr_records(tmp_path, headroom_stop=600e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sfdr"]) == 1


# calibrate command records

def test_calibrate_command_without_a_record_fails(tmp_path, monkeypatch):
    write_preamp_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


def test_calibrate_command_on_a_garbled_record_fails(tmp_path, monkeypatch):
    preamp_calibrate_record(tmp_path)
    write_preamp_record(tmp_path)
    lines = (tmp_path / "calibrate.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "f-", 1)
    (tmp_path / "calibrate.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


def test_calibrate_command_on_a_record_ending_before_the_held_samples_fails(tmp_path, capsys, monkeypatch):
    preamp_calibrate_record(tmp_path, stop=135e-9)
    write_preamp_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_calibrate_command_on_a_preamp_record_ending_inside_the_search_fails(tmp_path, monkeypatch):
    preamp_calibrate_record(tmp_path)
    write_preamp_record(tmp_path, enable_fall=1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["calibrate"]) == 1


# system command

SYSTEM_NAMES = ["v(outp,outn)", "i(vdd)"] + measure.CALIBRATION_COLUMNS


def write_system_record(folder, supply_current=-3.5e-3, done_time=111e-9, code=41, stop=892e-9):
    """Calibration to done_time, then 128 held samples of a -55 dBc spur case from 251 ns, and a
    supply current that rises tenfold before the sine record."""
    vdd = 1.2
    time = np.linspace(0, stop, int(round(stop / 1e-11)) + 1)
    instants = measure.hold_instants(251e-9, 128)
    held = np.interp(time, instants, 0.77 * sine_record([(61, -55.0)]))
    ripple = 1e-3 * np.sin(2 * math.pi * time / 5e-9)
    current = np.where(time < 251e-9, 10 * supply_current, supply_current + ripple)
    columns = {"v(outp,outn)": held, "i(vdd)": current, "v(done)": np.where(time >= done_time, vdd, 0.0),
               "v(vdd)": np.full_like(time, vdd)}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    write_table(folder / "system.dat", SYSTEM_NAMES, [time] + [columns[name] for name in SYSTEM_NAMES])


def test_system_command_on_known_record(tmp_path, capsys, monkeypatch):
    write_system_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "cycles") == 20
    assert figure(printed, "code") == 41
    assert figure(printed, "sfdr_dbc") == pytest.approx(55.0, abs=0.1)
    assert figure(printed, "gain_db") == pytest.approx(20 * math.log10(0.77), abs=0.01)
    assert figure(printed, "power_mw") == pytest.approx(4.2, rel=1e-3)


def test_system_power_follows_the_current(tmp_path, capsys, monkeypatch):
    write_system_record(tmp_path, supply_current=-7e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 0
    assert figure(capsys.readouterr().out, "power_mw") == pytest.approx(8.4, rel=1e-3)


def test_system_command_with_the_supply_current_reversed_fails(tmp_path, capsys, monkeypatch):
    write_system_record(tmp_path, supply_current=3.5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 1
    assert "power_mw" not in capsys.readouterr().out


def test_system_command_with_calibration_running_into_the_sine_fails(tmp_path, monkeypatch):
    write_system_record(tmp_path, done_time=260e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 1


def test_system_command_on_a_record_ending_early_fails(tmp_path, capsys, monkeypatch):
    write_system_record(tmp_path, stop=890.5e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 1
    assert "power_mw" not in capsys.readouterr().out


def test_system_command_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 1


def test_system_command_on_a_garbled_record_fails(tmp_path, monkeypatch):
    write_system_record(tmp_path)
    with open(tmp_path / "system.dat", "a") as handle:
        handle.write("8.93e-07 0.1 -3.5e-3 1.2 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["system"]) == 1


# run folder

@pytest.mark.parametrize("name", sorted(measure.MEASUREMENTS))
def test_command_without_a_run_folder_fails(tmp_path, monkeypatch, name):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main([name]) == 1
