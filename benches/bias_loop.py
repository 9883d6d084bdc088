#!/usr/bin/env python3
# Phenda buffer bias loop gain

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from runs import (BenchError, check_failures, deck_parameters, prepare_run, read_table,  # noqa: E402
                  report, run_ngspice)

BREAK_PORTS = "replica replica_tap"

CIRCUIT = """
* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {ibias:.6g}

* inputs at the common mode through the 50 ohm source, short off
Vsp srcp 0 {cm:.6g}
Vsn srcn 0 {cm:.6g}
Rsp srcp inp 50
Rsn srcn inn 50
Vshort short_en 0 0

* DAC feed copy drawn from vdd
Xbuf inp inn bufp bufn short_en ibias vdd vss vdd replica replica_tap phenda_buffer_open

* loop broken between the replica node and the sense divider
Lbreak replica replica_tap 1k
Cinject replica_tap inject 1
Vinject inject 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 40 1k 10g
let loop_real = real(-v(replica)/v(replica_tap))
let loop_imag = imag(-v(replica)/v(replica_tap))
wrdata loop.dat loop_real loop_imag
.endc
.end
"""


def open_loop_netlist(text):
    """The netlist with the buffer renamed and its sense divider fed from a port of its own."""
    header = re.compile(r"^\.subckt phenda_buffer (.*)$", re.MULTILINE | re.IGNORECASE)
    if len(header.findall(text)) != 1:
        raise BenchError("the netlist must hold exactly one phenda_buffer")
    text = header.sub(lambda match: f".subckt phenda_buffer_open {match.group(1)} {BREAK_PORTS}", text)
    divider = re.compile(r"^(XRS1\s+)replica(\s)", re.MULTILINE)
    text, count = divider.subn(r"\1replica_tap\2", text)
    if count != 1:
        raise BenchError("the sense divider XRS1 is not on the replica node")
    return text


def write_deck(path, header, cells, parameters):
    with open(path, "w") as handle:
        handle.write("* Phenda bias loop gain\n")
        handle.write(f".include {header}\n.include {cells}\n")
        handle.write(CIRCUIT.format(**parameters))


def loop_figures(frequency, loop):
    """DC gain, unity-gain frequency and phase margin of a return ratio."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise BenchError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise BenchError("the loop gain never falls below 1")
    upper = below[0]
    lower = upper - 1
    fraction = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
    unity = np.exp(np.log(frequency[lower]) + fraction * np.log(frequency[upper] / frequency[lower]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 45:
        raise BenchError(f"the loop phase starts at {phase[0]:.0f} degrees, so the feedback is not negative")
    phase_unity = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 20 * np.log10(magnitude[0]), unity, 180 + phase_unity


def read_loop(path):
    frequency, columns = read_table(path, ["loop_real", "loop_imag"], scale="frequency")
    return frequency, columns["loop_real"] + 1j * columns["loop_imag"]


def main():
    try:
        parameters = deck_parameters()
        folder, header, netlist, _ = prepare_run()
        with open(netlist) as handle:
            opened = open_loop_netlist(handle.read())
        cells = os.path.join(folder, "open_loop.spice")
        with open(cells, "w") as handle:
            handle.write(opened)

        # write and run the deck
        deck = os.path.join(folder, "loop.sp")
        write_deck(deck, header, cells, parameters)
        log = os.path.join(folder, "loop.log")
        print(f"running {deck}", flush=True)
        run_ngspice(folder, deck, log)
        with open(log) as handle:
            check_failures(handle.read())

        # report the loop
        from model.spectrum import MeasurementError
        try:
            frequency, loop = read_loop(os.path.join(folder, "loop.dat"))
        except MeasurementError as error:
            raise BenchError(str(error))
        gain_db, unity, margin = loop_figures(frequency, loop)
        report("loop_gain_db", gain_db)
        report("unity_gain_mhz", unity / 1e6)
        report("phase_margin_deg", margin)
    except (BenchError, OSError) as error:
        print(f"bias_loop.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
