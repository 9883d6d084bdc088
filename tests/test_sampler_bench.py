# Sampler bench measurement tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

STEP_TIME = 44e-9
EDGE = 20e-12
NAMES = ["v(outp,outn)", "v(srcp,srcn)"]


def single_pole_record(bandwidth_hz, gain=0.98, stop=50e-9, step=0.5e-12):
    """Track-mode record of a 5 mV step through one pole, as the sampler bench writes it."""
    tau = 1 / (2 * math.pi * bandwidth_hz)
    time = np.arange(0, stop, step)
    source = 0.005 * np.clip((time - STEP_TIME) / EDGE, 0, 1)
    output = np.zeros_like(time)
    # step the pole exactly over each linear piece of the source
    decay = math.exp(-step / tau)
    for index in range(1, len(time)):
        slope = (source[index] - source[index - 1]) / step
        output[index] = (gain * source[index] - gain * slope * tau
                         + (output[index - 1] - gain * source[index - 1] + gain * slope * tau) * decay)
    return time, output, source


def write_record(folder, time, output, source, names=NAMES):
    with open(folder / "sampler.dat", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, output, source):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(["sampler"])
    return status, capsys.readouterr().out


def bandwidth(printed):
    return float(printed.split("bandwidth_mhz = ")[1].split()[0])


@pytest.mark.parametrize("pole_mhz", [800, 1250])
def test_single_pole_bandwidth(tmp_path, monkeypatch, capsys, pole_mhz):
    print(f"single pole at {pole_mhz} MHz")
    write_record(tmp_path, *single_pole_record(pole_mhz * 1e6))
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert bandwidth(printed) == pytest.approx(pole_mhz, rel=0.03)


def test_half_bandwidth_is_caught(tmp_path, monkeypatch, capsys):
    print("pole at 1400 MHz against 700 MHz")
    write_record(tmp_path, *single_pole_record(1400e6))
    _, fast = run(tmp_path, monkeypatch, capsys)
    write_record(tmp_path, *single_pole_record(700e6))
    _, slow = run(tmp_path, monkeypatch, capsys)
    assert bandwidth(fast) / bandwidth(slow) == pytest.approx(2.0, rel=0.05)
    assert bandwidth(slow) < 720


def test_inverted_step_gives_the_same_bandwidth(tmp_path, monkeypatch, capsys):
    print("falling step")
    time, output, source = single_pole_record(1000e6)
    write_record(tmp_path, time, -output, -source)
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert bandwidth(printed) == pytest.approx(1000, rel=0.03)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    print("no sampler.dat")
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandwidth_mhz" not in printed


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    print("a line that is not a number")
    time, output, source = single_pole_record(1000e6)
    write_record(tmp_path, time, output, source)
    lines = (tmp_path / "sampler.dat").read_text().splitlines()
    lines[len(lines) // 2] = "4.4e-08 nan? 0.0025"
    (tmp_path / "sampler.dat").write_text("\n".join(lines) + "\n")
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandwidth_mhz" not in printed


def test_record_without_source_column_fails(tmp_path, monkeypatch, capsys):
    print("source column missing")
    time, output, source = single_pole_record(1000e6)
    write_record(tmp_path, time, output, source, names=["v(outp,outn)", "v(srcp)"])
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandwidth_mhz" not in printed


def test_record_ending_before_the_window_fails(tmp_path, monkeypatch, capsys):
    print("record stops at 46 ns")
    write_record(tmp_path, *single_pole_record(1000e6, stop=46e-9))
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandwidth_mhz" not in printed


def test_record_without_a_step_fails(tmp_path, monkeypatch, capsys):
    print("source never steps")
    time, output, source = single_pole_record(1000e6)
    write_record(tmp_path, time, np.zeros_like(output), np.zeros_like(source))
    status, printed = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandwidth_mhz" not in printed
