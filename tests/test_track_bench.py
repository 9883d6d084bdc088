# Track bench measurement tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
STEP_TIME = 44.02e-9
EDGE = 20e-12
LOADS = measure.NOISE_LOADS


def write_table(path, names, columns, scale="time"):
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def step_record(bandwidth_hz, gain=0.8, stop=50e-9, step=1e-12):
    """A 5 mV step through one pole at the time of the track bench's last step."""
    tau = 1 / (2 * math.pi * bandwidth_hz)
    time = np.arange(0, stop, step)
    source = 0.005 * np.clip((time - STEP_TIME) / EDGE, 0, 1)
    output = np.zeros_like(time)
    decay = math.exp(-step / tau)
    for index in range(1, len(time)):
        slope = (source[index] - source[index - 1]) / step
        output[index] = (gain * source[index] - gain * slope * tau
                         + (output[index - 1] - gain * source[index - 1] + gain * slope * tau) * decay)
    return time, output, source


def pole_density(frequency, low_density, pole):
    return low_density / np.sqrt(1 + (frequency / pole) ** 2)


def pole_power(low_density, pole, start, stop):
    """Exact integral of the squared single-pole density from start to stop."""
    return low_density ** 2 * pole * (math.atan(stop / pole) - math.atan(start / pole))


def write_switch(folder, supply=1.2, track=(0.886, 0.887), held=None, lines=None):
    held = track if held is None else held
    if lines is None:
        lines = [f"supply_v = {supply:.12e}",
                 f"switch_track_p = {track[0]:.12e}", f"switch_track_n = {track[1]:.12e}",
                 f"switch_op_p = {held[0]:.12e}", f"switch_op_n = {held[1]:.12e}"]
    (folder / "switch.txt").write_text("\n".join(lines) + "\n")


def write_capacitance(folder, capacitance=400e-15, angle_deg=0.01, growth=0.0):
    """Impedance of a differential 0.5 A probe pair, 1 to 100 MHz, ten points a decade."""
    frequency = np.logspace(6, 8, 21)
    value = capacitance * (1 + growth * np.log10(frequency / 1e6))
    imaginary = -1 / (2 * math.pi * frequency * value)
    real = -imaginary * math.tan(math.radians(angle_deg))
    write_table(folder / "capacitance.dat", measure.CAPACITANCE_COLUMNS, [frequency, real, imaginary],
                scale="frequency")


def write_noise(folder, low_density=5e-9, pole=1e9, load_ratio=0.3, start=1e4, stop=1e11,
                names=None, flicker_corner=0.0):
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(200 * math.log10(stop / start))) + 1)
    density = pole_density(frequency, low_density, pole) * np.sqrt(1 + flicker_corner / frequency)
    load = load_ratio * pole_density(frequency, low_density, pole)
    write_table(folder / "noise.dat", names or ["onoise_spectrum"] + LOADS, [frequency, density, load, load],
                scale="frequency")


def write_records(folder, bandwidth_hz=1.1e9):
    time, output, source = step_record(bandwidth_hz)
    write_table(folder / "track.dat", ["v(outp,outn)", "v(srcp,srcn)"], [time, output, source])
    write_switch(folder)
    write_capacitance(folder)
    write_noise(folder)


def run(folder, monkeypatch, capsys, temperature="27"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    status = measure.main(["track"])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


def expected_noise(low_density=5e-9, pole=1e9):
    return math.sqrt(pole_power(low_density, pole, 1e4, 1e11))


def expected_ktc(capacitance=400e-15, celsius=27.0):
    return math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / capacitance)


# known answers

def test_track_command_on_known_records(tmp_path, monkeypatch, capsys):
    print("single-pole noise of 5 nV/rtHz to 1 GHz on 400 fF at 27 C")
    write_records(tmp_path)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    total = expected_noise()
    ktc = expected_ktc()
    assert figures["bandwidth_mhz"] == pytest.approx(1100, rel=0.03)
    assert figures["switch_vgs_v"] == pytest.approx(0.886)
    assert figures["hold_capacitance_ff"] == pytest.approx(400, rel=1e-5)
    assert figures["noise_uvrms"] == pytest.approx(total * 1e6, rel=2e-3)
    assert figures["ktc_uvrms"] == pytest.approx(ktc * 1e6, rel=1e-5)
    assert figures["excess_uvrms"] == pytest.approx(math.sqrt(total ** 2 - ktc ** 2) * 1e6, rel=5e-3)
    assert figures["load_share"] == pytest.approx(2 * 0.3 ** 2, rel=1e-5)


def test_doubled_density_doubles_the_noise(tmp_path, monkeypatch, capsys):
    print("density 5 and 10 nV/rtHz")
    write_records(tmp_path)
    _, single = run(tmp_path, monkeypatch, capsys)
    write_noise(tmp_path, low_density=10e-9)
    _, double = run(tmp_path, monkeypatch, capsys)
    assert double["noise_uvrms"] / single["noise_uvrms"] == pytest.approx(2.0, rel=1e-5)
    assert double["ktc_uvrms"] == pytest.approx(single["ktc_uvrms"])


def test_noise_follows_the_pole(tmp_path, monkeypatch, capsys):
    print("pole at 0.5 and 2 GHz")
    write_records(tmp_path)
    write_noise(tmp_path, pole=0.5e9)
    _, low = run(tmp_path, monkeypatch, capsys)
    write_noise(tmp_path, pole=2e9)
    _, high = run(tmp_path, monkeypatch, capsys)
    assert low["noise_uvrms"] == pytest.approx(expected_noise(pole=0.5e9) * 1e6, rel=2e-3)
    assert high["noise_uvrms"] == pytest.approx(expected_noise(pole=2e9) * 1e6, rel=2e-3)


def test_half_capacitance_raises_the_ktc_share(tmp_path, monkeypatch, capsys):
    print("200 fF against 400 fF")
    write_records(tmp_path)
    write_capacitance(tmp_path, capacitance=200e-15)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["hold_capacitance_ff"] == pytest.approx(200, rel=1e-5)
    assert figures["ktc_uvrms"] == pytest.approx(expected_ktc(200e-15) * 1e6, rel=1e-5)


def test_ktc_follows_the_run_temperature(tmp_path, monkeypatch, capsys):
    print("85 C against 27 C")
    write_records(tmp_path)
    status, figures = run(tmp_path, monkeypatch, capsys, temperature="85")
    assert status == 0
    assert figures["ktc_uvrms"] == pytest.approx(expected_ktc(celsius=85.0) * 1e6, rel=1e-5)


def test_excess_is_negative_below_the_ktc_share(tmp_path, monkeypatch, capsys):
    print("total noise below the kT/C of 400 fF")
    write_records(tmp_path)
    write_noise(tmp_path, low_density=2e-9)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    total = expected_noise(low_density=2e-9)
    ktc = expected_ktc()
    assert figures["excess_uvrms"] == pytest.approx(-math.sqrt(ktc ** 2 - total ** 2) * 1e6, rel=5e-3)


@pytest.mark.parametrize("track", [(0.80, 0.90), (0.90, 0.80)])
def test_switch_drive_takes_the_weaker_side_in_either_order(tmp_path, monkeypatch, capsys, track):
    write_records(tmp_path)
    write_switch(tmp_path, track=track)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["switch_vgs_v"] == pytest.approx(0.80)


# operating point checks

@pytest.mark.parametrize("track", [(0.45, 0.886), (0.886, 0.45)])
def test_switch_off_in_the_transient_gives_the_bandwidth_alone(tmp_path, monkeypatch, capsys, track):
    print("V_GS of 0.45 V on a 1.2 V supply in the transient and at the operating point")
    write_records(tmp_path)
    write_switch(tmp_path, track=track)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["bandwidth_mhz"] == pytest.approx(1100, rel=0.03)
    assert "noise_uvrms" not in figures and "switch_vgs_v" not in figures


@pytest.mark.parametrize("held", [(0.45, 0.887), (0.886, 0.45)])
def test_switch_off_at_the_operating_point_alone_fails(tmp_path, monkeypatch, capsys, held):
    print("V_GS of 0.45 V at the operating point, switches on in the transient")
    write_records(tmp_path)
    write_switch(tmp_path, held=held)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


@pytest.mark.parametrize("held", [(0.836, 0.887), (0.886, 0.937)])
def test_operating_point_unlike_the_transient_fails(tmp_path, monkeypatch, capsys, held):
    print("operating point 50 mV from the transient on one side")
    write_records(tmp_path)
    write_switch(tmp_path, held=held)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


@pytest.mark.parametrize("lines", [
    ["supply_v = 1.2", "switch_track_p = 0.886", "switch_track_n = 0.887", "switch_op_p = 0.886"],
    ["supply_v = 1.2", "switch_track_p = 0.886", "switch_track_n = 0.887", "switch_op_p = 0.886",
     "switch_op_n = 8.87e-01x"],
    ["supply_v = 1.2", "switch_track_p = 0.886", "switch_track_n = 0.887", "switch_op_p = 0.886",
     "switch_op_n = 0.887", "switch_op_n = 0.887"],
    ["supply_v = 1.2", "switch_track_p = 0.886", "switch_track_n = 0.887", "switch_op_p 0.886",
     "switch_op_n = 0.887"],
    ["supply_v = 1.2", "switch_track_p = 0.886", "switch_track_n = nan", "switch_op_p = 0.886",
     "switch_op_n = 0.887"],
])
def test_garbled_switch_record_fails(tmp_path, monkeypatch, capsys, lines):
    write_records(tmp_path)
    write_switch(tmp_path, lines=lines)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


# capacitance checks

def test_inductive_probe_impedance_fails(tmp_path, monkeypatch, capsys):
    print("impedance with the sign of an inductor")
    write_records(tmp_path)
    frequency = np.logspace(6, 8, 21)
    imaginary = 1 / (2 * math.pi * frequency * 400e-15)
    write_table(tmp_path / "capacitance.dat", measure.CAPACITANCE_COLUMNS,
                [frequency, np.zeros_like(frequency), imaginary], scale="frequency")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_lossy_probe_impedance_fails(tmp_path, monkeypatch, capsys):
    print("impedance 5 degrees from a capacitor")
    write_records(tmp_path)
    write_capacitance(tmp_path, angle_deg=5.0)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_capacitance_that_changes_with_frequency_fails(tmp_path, monkeypatch, capsys):
    print("capacitance 10 % higher a decade up")
    write_records(tmp_path)
    write_capacitance(tmp_path, growth=0.1)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


# noise record checks

def test_noise_record_ending_early_fails(tmp_path, monkeypatch, capsys):
    print("noise record stops at 10 GHz")
    write_records(tmp_path)
    write_noise(tmp_path, stop=1e10)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


def test_noise_record_starting_late_fails(tmp_path, monkeypatch, capsys):
    print("noise record starts at 1 MHz")
    write_records(tmp_path)
    write_noise(tmp_path, start=1e6)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_noise_that_has_not_fallen_off_fails(tmp_path, monkeypatch, capsys):
    print("pole at 20 GHz")
    write_records(tmp_path)
    write_noise(tmp_path, pole=20e9)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_noise_ruled_by_flicker_fails(tmp_path, monkeypatch, capsys):
    print("flicker corner at 100 MHz")
    write_records(tmp_path)
    write_noise(tmp_path, flicker_corner=1e8)
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_noiseless_load_resistor_fails(tmp_path, monkeypatch, capsys):
    print("load resistors without noise")
    write_records(tmp_path)
    write_noise(tmp_path, load_ratio=0.0)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


def test_noise_record_without_a_load_column_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    write_noise(tmp_path, names=["onoise_spectrum", LOADS[0], "onoise_n.xdut.xbuf.xrln"])
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_garbled_noise_record_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    lines[100] = "1.0e+06 5.0e-09 1.5e-09 1.5e-9?"
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


@pytest.mark.parametrize("record", ["track.dat", "switch.txt", "capacitance.dat", "noise.dat"])
def test_missing_record_fails(tmp_path, monkeypatch, capsys, record):
    write_records(tmp_path)
    os.remove(tmp_path / record)
    status, figures = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "noise_uvrms" not in figures


@pytest.mark.parametrize("temperature", [None, "warm"])
@pytest.mark.parametrize("track", [(0.886, 0.887), (0.45, 0.887)])
def test_missing_or_garbled_temperature_fails(tmp_path, monkeypatch, capsys, temperature, track):
    write_records(tmp_path)
    write_switch(tmp_path, track=track)
    status, figures = run(tmp_path, monkeypatch, capsys, temperature=temperature)
    assert status == 1
    assert not figures


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    write_records(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.main(["track"]) == 1
