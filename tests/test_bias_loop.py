# Bias loop bench tests

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_loop  # noqa: E402
from runs import MeasurementError  # noqa: E402

NETLIST = """.subckt phenda_buffer inp inn bufp bufn short_en ibias vdd vss
XRR4 replica3 replica vss rppd w=1.6u l=4.97u b=0
XRS1 replica sense1 vss rppd w=1u l=38u b=0
XRS2 sense1 sense2 vss rppd w=1u l=38u b=0
.ends phenda_buffer
"""


def two_pole_loop(gain, dominant, second, sign=1.0):
    frequency = np.logspace(2, 10, 2001)
    loop = sign * gain / ((1 + 1j * frequency / dominant) * (1 + 1j * frequency / second))
    return frequency, loop


def expected_margin(gain, dominant, second):
    # unity-gain frequency of the two-pole loop, then its phase
    a = 1 / dominant ** 2 + 1 / second ** 2
    b = 1 / (dominant * second) ** 2
    unity = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b))
    return unity, 180 - math.degrees(math.atan(unity / dominant) + math.atan(unity / second))


def test_phase_margin_of_two_poles():
    frequency, loop = two_pole_loop(100, 1e5, 20e6)
    gain_db, unity, margin = bias_loop.loop_figures(frequency, loop)
    expected_unity, expected = expected_margin(100, 1e5, 20e6)
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_phase_margin_falls_as_the_poles_close():
    frequency, wide = two_pole_loop(100, 1e5, 20e6)
    _, narrow = two_pole_loop(100, 1e5, 2e6)
    assert bias_loop.loop_figures(frequency, narrow)[2] < bias_loop.loop_figures(frequency, wide)[2] - 20


def test_positive_feedback_fails():
    frequency, loop = two_pole_loop(100, 1e5, 20e6, sign=-1.0)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.loop_figures(frequency, loop)


def test_loop_below_unity_fails():
    frequency, loop = two_pole_loop(0.5, 1e5, 20e6)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.loop_figures(frequency, loop)


def test_open_loop_netlist_moves_only_the_divider():
    opened = bias_loop.open_loop_netlist(NETLIST)
    assert ".subckt phenda_buffer_open inp inn bufp bufn short_en ibias vdd vss replica replica_tap" in opened
    assert "XRS1 replica_tap sense1" in opened
    assert "XRR4 replica3 replica vss" in opened


def test_open_loop_netlist_without_divider_fails():
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_loop_netlist(NETLIST.replace("XRS1 replica", "XRS1 other"))


def test_open_loop_netlist_without_buffer_fails():
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_loop_netlist(NETLIST.replace("phenda_buffer", "phenda_other"))


def test_garbled_loop_record_fails(tmp_path):
    with open(tmp_path / "loop.dat", "w") as handle:
        handle.write("frequency loop_real loop_imag\n1e3 100 0\n1e4 99 -1\n1e5 seventy -50\n1e6 1 -9\n")
    with pytest.raises(MeasurementError):
        bias_loop.read_loop(str(tmp_path / "loop.dat"))
