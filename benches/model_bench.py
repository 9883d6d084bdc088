# Phenda model bench

import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import phenda, spectrum, trim  # noqa: E402
from model.spectrum import MeasurementError  # noqa: E402
from runs import (POWERED_START, BenchError, check_failures, deck_parameters, interpolate,  # noqa: E402
                  prepare_run, read_table, report, resample, standard_cells, temperature_kelvin)

PERIOD = 5e-9
SAMPLE_RATE = 1 / PERIOD
AMPLITUDE = 0.2  # differential source peak
COUNT = 128
SIGNAL_BIN = 63
FREQUENCY = SIGNAL_BIN / COUNT * SAMPLE_RATE
LONG_COUNT = 4096
LONG_BIN = 2017
NOISE_SEED = 1
MOST_RUNS = 3

# held instants, as in the pedestal bench: the tracked value just before the clock edge and the
# held value well after it
CLOCK_FALL = 3.5e-9  # first falling clock edge of the pulse clock
TRACKED_LEAD = 60e-12
HELD_DELAY = 1.5e-9
SLOPE_STEP = 10e-12

# whole circuit, the 128 samples of the sfdr bench
FIRST_FALLING_EDGE = CLOCK_FALL + 10 * PERIOD
HELD_STOP = 692e-9

# buffer into the sampler in track, clock high from 31 ns after six cycles that charge the
# bootstrap capacitors
TRACK_START = 40e-9
TRACK_CYCLES = 8
TRACK_POINTS = 256
TRACK_STOP = 125e-9
BOOTSTRAP_READ = 124e-9
NOISE_START = 1e4
NOISE_STOP = 1e11

# buffer output at code 32
INJECTED_CURRENT = 20e-6  # differential, either sign
OUTPUT_FREQUENCIES = (1e8, 1e9)
WEIGHT_POINTS = trim.BITS
OUTPUT_POINTS = 1 + WEIGHT_POINTS + 2

# sampler behind the buffer's output
WARM_CYCLES = 4
LEVELS = tuple(np.linspace(-0.18, 0.18, 7))  # beyond the held range of about +-0.155 V
LEVEL_CYCLES = 2
RAMPS = ((0.05e9, 0.0), (-0.05e9, 0.0), (0.1e9, 0.0), (-0.1e9, 0.0),
         (0.05e9, 0.1), (0.05e9, -0.1), (-0.05e9, 0.1), (-0.05e9, -0.1))  # V/s, level at the clock edge
SOURCE_STEP = 3.0e-9  # before the clock edge, in the hold phase before it
STEP_TIME = 50e-12
RAMP_START = 2.0e-9  # before the clock edge
RAMP_STOP = 0.5e-9  # after the clock edge
# Hold each ramp's level for a cycle before the ramp. At slow_cold a held sample keeps about
# -2.3e-4 of the step from the previous held level, which ramps right after other levels put into
# p1 and p3.
RAMP_LEAD_CYCLES = 1
LEVEL_TOLERANCE = 2e-3
SLOPE_TOLERANCE = 0.05

# hold-node capacitance
HOLD_FREQUENCIES = (1e7, 1e8)
KEEP_RESISTANCE = 1e6
CAPACITANCE_SPREAD = 0.01

END_TOLERANCE = 1e-12
TOP = os.path.join(ROOT, "ip", "phenda_top.spice")


# Decks

WHOLE_CIRCUIT = """
* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {ibias:.6g}

* 0.4 Vppd sine
Vsp srcp 0 dc {cm:.6g} sin({cm:.6g} 0.1 {{fin}})
Vsn srcn 0 dc {cm:.6g} sin({cm:.6g} -0.1 {{fin}})
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock, high is track
Vclk clk 0 pulse(0 {{vdd}} 0.985n 30p 30p 2.47n 5n)

* mid code through the kit cells, comparator off
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {{vdd}}
Vswap swap 0 0
Vshort short_en 0 0
Venable cmp_en 0 0

Xdut inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5 swap short_en cmp_en cmp_out vdd vss phenda_top

* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u

* decision flop and route to the logic
Xdecision decision decision_b clk cmp_out vdd vdd vss sg13g2_dfrbp_1
XCroute cmp_out vss cparasitic c=20f
"""


def wire_loads(*nets):
    """The wire loads that phenda_top puts on the given nets, as its own lines.

    The block decks read them from phenda_top, so that a block that loses its estimated loads
    once drawn loses them in the model too.
    """
    with open(TOP) as handle:
        lines = [line.strip() for line in handle if " cparasitic " in line]
    loads = [line for line in lines if line.split()[1] in nets]
    found = {line.split()[1] for line in loads}
    if len(loads) != len(found):
        raise BenchError(f"{TOP}: a net carries more than one wire load")
    return "\n".join(loads) + "\n"


# The block decks take the loads of phenda_top. They leave out the kit cells on the logic inputs,
# which ideal sources replace, and the comparator and decision flop, which sit behind the open
# cross switch.
BUFFER_LOADS = "\n* wire loads of the buffer outputs and the bias\n" + wire_loads("bufp", "bufn", "ibias")

CODE_32 = """
* code 32, input short off
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Vshort short_en 0 0
"""

CLOCK_GENERATOR = """
* clock generator and its wire loads
Xclk clk cmp_en track track_b cmp_clk vdd vss phenda_clockgen
""" + wire_loads("track", "track_b", "cmp_clk")

HOLD_LOADS = """
* cross switch open, comparator off
Venable cmp_en 0 0
Vswap swap 0 0
Xcross outp outn swap cmp_en cinp cinn vdd vss phenda_cross

* wire loads of the hold nodes and the comparator inputs
""" + wire_loads("outp", "outn", "cinp", "cinn") + """
* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u
"""

OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e12"

TRACK_CLOCK = """Vclk clk clk0 pwl(0 0 0.985n 0 1.015n {vdd} 3.485n {vdd} 3.515n 0
+ 5.985n 0 6.015n {vdd} 8.485n {vdd} 8.515n 0 10.985n 0 11.015n {vdd} 13.485n {vdd} 13.515n 0
+ 15.985n 0 16.015n {vdd} 18.485n {vdd} 18.515n 0 20.985n 0 21.015n {vdd} 23.485n {vdd} 23.515n 0
+ 25.985n 0 26.015n {vdd} 28.485n {vdd} 28.515n 0 30.985n 0 31.015n {vdd})"""

RECORD_SETTINGS = """set wr_singlescale
set wr_vecnames
set numdgt=12"""


def held_deck(parameters):
    return f"""{WHOLE_CIRCUIT.format(**parameters)}
{OPTIONS}
.control
set num_threads=1
{POWERED_START}
{RECORD_SETTINGS}
save v(outp) v(outn)
tran 20p {HELD_STOP:.6g}
wrdata held.dat v(outp,outn)
.endc
"""


def buffer_deck(parameters):
    # The noise analysis holds each bootstrap capacitor at its voltage at the end of track, because
    # the boosted gate has no DC path. Each hold is a source behind a resistor of 1e15 ohm, which
    # leaves the capacitor free in the transient, and the resistor is altered to 1 ohm after it.
    cm = f"{parameters['cm']:.6g}"
    return f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {parameters['ibias']:.6g}

* 0.4 Vppd sine from 2 x 50 ohm
Vsp srcp 0 dc {cm} sin({cm} 0.1 {{fin}}) ac 0.5
Vsn srcn 0 dc {cm} sin({cm} -0.1 {{fin}}) ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* clock, six cycles to charge the bootstrap capacitors, then track
Vclkdc clk0 0 dc 0
{TRACK_CLOCK}
{CODE_32}
Xbuf inp inn bufp bufn short_en ibias vdd vss dac_feed phenda_buffer
Xdac code0 code1 code2 code3 code4 code5 bufp bufn vdd vss dac_feed phenda_trimdac
Xsam bufp bufn outp outn track track_b vdd vss phenda_sampler
{BUFFER_LOADS}{CLOCK_GENERATOR}{HOLD_LOADS}
* bootstrap capacitors held for the noise analysis
Rholdp xsam.topp holdp 1e15
Vholdp holdp xsam.botp dc 0
Rholdn xsam.topn holdn 1e15
Vholdn holdn xsam.botn dc 0

{OPTIONS}
.control
set num_threads=1
{POWERED_START}
{RECORD_SETTINGS}

* track-mode sine
save v(outp) v(outn) v(srcp) v(srcn) v(vdd) v(xsam.topp) v(xsam.botp) v(xsam.topn) v(xsam.botn)
tran 20p {TRACK_STOP:.6g}
wrdata track.dat v(outp,outn) v(srcp,srcn)

* bootstrap voltages at the end of track
let bootp = v(xsam.topp) - v(xsam.botp)
let bootn = v(xsam.topn) - v(xsam.botn)
meas tran vcbp find bootp at={BOOTSTRAP_READ:.6g}
meas tran vcbn find bootn at={BOOTSTRAP_READ:.6g}
meas tran vsupply find v(vdd) at={BOOTSTRAP_READ:.6g}

* track noise with the bootstrap held and the clock high
alter vholdp dc = vcbp
alter vholdn dc = vcbn
alter rholdp = 1
alter rholdn = 1
alter vclkdc dc = vsupply
save all
optran 1 1 1 10n 1u 0
op
noise v(outp,outn) vsp dec 20 {NOISE_START:.6g} {NOISE_STOP:.6g}
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
"""


def output_points():
    """Code and injected current of each point of the output sweep."""
    points = [(trim.MID_CODE, 0.0)]
    points += [(trim.MID_CODE ^ (1 << bit), 0.0) for bit in range(WEIGHT_POINTS)]
    points += [(trim.MID_CODE, INJECTED_CURRENT), (trim.MID_CODE, -INJECTED_CURRENT)]
    return points


def point_pwl(values, idle):
    """pwl arguments that hold each value around its point index and the idle value at -1."""
    pairs = [(-1.5, idle), (-0.5, idle)]
    for index, value in enumerate(values):
        pairs += [(index - 0.25, value), (index + 0.25, value)]
    return ", ".join(f"{x:g}, {y:.6g}" for x, y in pairs)


def output_deck(parameters):
    points = output_points()
    codes = "\n".join(
        f"Bcode{bit} code{bit} 0 V = {{vdd}} * pwl(v(point), "
        f"{point_pwl([(code >> bit) & 1 for code, _ in points], (trim.MID_CODE >> bit) & 1)})"
        for bit in range(trim.BITS))
    injection = point_pwl([current for _, current in points], 0.0)
    cm = f"{parameters['cm']:.6g}"
    return f"""
* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {parameters['ibias']:.6g}

* quiet source
Vsp srcp 0 dc {cm}
Vsn srcn 0 dc {cm}
Rsp srcp inp 50
Rsn srcn inn 50

* operating point index, parked at -1 outside the DC sweep
Vpoint point 0 dc -1

* code 32 with one bit flipped at points 1 to {WEIGHT_POINTS}, input short off
{codes}
Vshort short_en 0 0

* differential current into bufp and out of bufn, DC at the last two points and AC
Binject bufn bufp I = pwl(v(point), {injection})
Iprobe bufn bufp dc 0 ac 1

Xbuf inp inn bufp bufn short_en ibias vdd vss dac_feed phenda_buffer
Xdac code0 code1 code2 code3 code4 code5 bufp bufn vdd vss dac_feed phenda_trimdac
{BUFFER_LOADS}
{OPTIONS}
.control
set num_threads=1
{RECORD_SETTINGS}

* differential output admittance
ac dec 4 {OUTPUT_FREQUENCIES[0]:.6g} {OUTPUT_FREQUENCIES[1]:.6g}
let admittance = 1 / (v(bufp) - v(bufn))
let susceptance = imag(admittance)
let conductance = real(admittance)
wrdata output_ac.dat susceptance conductance

* codes and injected currents
dc vpoint 0 {OUTPUT_POINTS - 1} 1
let common = (v(bufp) + v(bufn)) / 2
wrdata output_dc.dat v(bufp,bufn) common
.endc
"""


@dataclass(frozen=True)
class Source:
    """The buffer's output as the sampler sees it: common mode, and resistance and capacitance a side."""
    common_mode: float
    resistance: float
    capacitance: float


def source_lines(source, positive, negative):
    return f"""
* supply
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* buffer output, ideal sources through its resistance and capacitance a side
Vbp srcp 0 {positive}
Vbn srcn 0 {negative}
Rbp srcp bufp {source.resistance:.6g}
Rbn srcn bufn {source.resistance:.6g}
Cbp bufp vss {source.capacitance:.6g}
Cbn bufn vss {source.capacitance:.6g}
"""


@dataclass(frozen=True)
class Step:
    """A block record: the clock edge it is read at, the level there and the slope into it."""
    edge: float
    level: float
    slope: float


def sampler_plan():
    """Steps and the differential source as (time, value) pairs.

    Each level steps in the hold phase before its first cycle and is read at the edge of its last.
    Each ramp follows a cycle at its own level, steps to its start level in the hold phase before
    its cycle, ramps from RAMP_START before the edge to RAMP_STOP after it, and passes its level
    at the edge.
    """
    pairs = [(0.0, 0.0)]
    steps = []
    cycle = WARM_CYCLES

    def step_to(time_point, value):
        pairs.extend([(time_point, pairs[-1][1]), (time_point + STEP_TIME, value)])

    for level in LEVELS:
        edge = CLOCK_FALL + PERIOD * cycle
        step_to(edge - SOURCE_STEP, level)
        cycle += LEVEL_CYCLES
        steps.append(Step(edge + PERIOD * (LEVEL_CYCLES - 1), level, 0.0))
    for slope, level in RAMPS:
        step_to(CLOCK_FALL + PERIOD * cycle - SOURCE_STEP, level)
        cycle += RAMP_LEAD_CYCLES
        edge = CLOCK_FALL + PERIOD * cycle
        start = level - slope * RAMP_START
        step_to(edge - SOURCE_STEP, start)
        pairs.extend([(edge - RAMP_START, start), (edge + RAMP_STOP, level + slope * RAMP_STOP)])
        cycle += 1
        steps.append(Step(edge, level, slope))
    return steps, pairs


def sampler_stop():
    steps, _ = sampler_plan()
    return steps[-1].edge + HELD_DELAY + PERIOD / 10


def pwl_text(pairs, common_mode, sign):
    return "pwl(" + " ".join(f"{t:.6g} {common_mode + sign * value / 2:.9g}" for t, value in pairs) + ")"


def sampler_deck(source):
    _, pairs = sampler_plan()
    sources = source_lines(source, pwl_text(pairs, source.common_mode, 1), pwl_text(pairs, source.common_mode, -1))
    return f"""{sources}
* 200 MHz clock, high is track
Vclk clk 0 pulse(0 {{vdd}} 0.985n 30p 30p 2.47n 5n)

Xsam bufp bufn outp outn track track_b vdd vss phenda_sampler
{CLOCK_GENERATOR}{HOLD_LOADS}
{OPTIONS}
.control
set num_threads=1
{POWERED_START}
{RECORD_SETTINGS}
save v(outp) v(outn)
tran 20p {sampler_stop():.6g}
wrdata sampler.dat v(outp,outn)
.endc
"""


def hold_deck(source):
    # Keep the hold nodes at the buffer's common mode through 1 Mohm, because the open cross switch
    # leaks from the comparator inputs parked at vdd and a 1e11 ohm keeper left them at 1.19 V. A
    # keeper adds conductance only, and the capacitance comes from the susceptance.
    level = f"dc {source.common_mode:.9g}"
    return f"""{source_lines(source, level, level)}
* clock low, hold
Vclk clk 0 dc 0

Xsam bufp bufn outp outn track track_b vdd vss phenda_sampler
{CLOCK_GENERATOR}{HOLD_LOADS}
* hold nodes kept at the buffer's common mode, differential AC current into them
Rkeepp outp srcp {KEEP_RESISTANCE:.6g}
Rkeepn outn srcn {KEEP_RESISTANCE:.6g}
Iprobe outn outp dc 0 ac 1

{OPTIONS}
.control
set num_threads=1
{RECORD_SETTINGS}
ac dec 4 {HOLD_FREQUENCIES[0]:.6g} {HOLD_FREQUENCIES[1]:.6g}
let admittance = 1 / (v(outp) - v(outn))
let susceptance = imag(admittance)
let conductance = real(admittance)
wrdata hold.dat susceptance conductance
.endc
"""


def deck_text(title, header, netlist, body, kit=None):
    """A deck of the body, with the kit's standard cells and phenda_top when a kit is given."""
    lines = [f"* {title}", f".include {header}"]
    if kit is not None:
        lines.append(f".include {standard_cells(kit)}")
    lines.append(f".include {netlist}")
    if kit is not None:
        lines.append(f".include {TOP}")
    lines.append(f".param fin={FREQUENCY:.9g}")
    return "\n".join(lines) + "\n" + body + ".end\n"


def write_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# Runs

@dataclass(frozen=True)
class Run:
    name: str
    needs: tuple
    write: object  # writes the deck once the runs that it needs have ended, and returns its path


def plan_runs(folder, header, netlist, kit, parameters):
    def write(name, title, body, whole=False):
        return lambda: write_deck(folder, name, deck_text(title, header, netlist, body(), kit if whole else None))

    return [
        Run("held", (), write("held", "Phenda model, held sine, whole circuit",
                              lambda: held_deck(parameters), whole=True)),
        Run("buffer", (), write("buffer", "Phenda model, buffer into the sampler in track",
                                lambda: buffer_deck(parameters))),
        Run("output", (), write("output", "Phenda model, buffer output at code 32",
                                lambda: output_deck(parameters))),
        Run("sampler", ("output",), write("sampler", "Phenda model, sampler behind the buffer output",
                                          lambda: sampler_deck(read_source(folder)))),
        Run("hold", ("output",), write("hold", "Phenda model, hold-node capacitance",
                                       lambda: hold_deck(read_source(folder)))),
    ]


def read_log(folder, name):
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        check_failures(handle.read(), f"ngspice, {name} run")


def run_all(folder, runs, most=MOST_RUNS):
    """Run each deck as its own ngspice process, at most `most` at once, each once the runs that
    it needs have ended."""
    started = time.monotonic()
    waiting = list(runs)
    running = {}
    ended = set()
    try:
        while waiting or running:
            for run in list(waiting):
                if len(running) < most and set(run.needs) <= ended:
                    deck = run.write()
                    log = open(os.path.join(folder, f"{run.name}.log"), "w")
                    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT)
                    running[run.name] = (process, log)
                    waiting.remove(run)
                    print(f"started the {run.name} run, {deck}", flush=True)
            if not running:
                names = ", ".join(run.name for run in waiting)
                raise BenchError(f"the {names} run needs a run that is not planned")

            finished = [name for name, (process, _) in running.items() if process.poll() is not None]
            if not finished:
                time.sleep(0.5)
                continue
            for name in finished:
                process, log = running.pop(name)
                log.close()
                if process.returncode != 0:
                    raise BenchError(f"ngspice exited with {process.returncode} in the {name} run, "
                                     f"see {os.path.join(folder, name + '.log')}")
                read_log(folder, name)
                ended.add(name)
                print(f"the {name} run ended after {time.monotonic() - started:.0f} s", flush=True)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()


def check_end(time_points, stop, name):
    if time_points[-1] < stop - END_TOLERANCE:
        raise MeasurementError(f"the {name} record ends at {time_points[-1]:.4g} s, before {stop:.4g} s")


# Records

@dataclass(frozen=True)
class HeldRecord:
    instants: np.ndarray
    tracked: np.ndarray
    slope: np.ndarray
    held: np.ndarray


@dataclass(frozen=True)
class TrackRecord:
    source: complex
    first: complex
    third: complex
    hd3_dbc: float


@dataclass(frozen=True)
class Output:
    """Buffer output at code 32: offset, common mode, bit weights, and the source it forms."""
    offset: float
    weights: tuple
    source: Source


def held_record(time_points, output, edges):
    """Tracked value and slope just before each clock edge, and the held value after it."""
    instants = np.asarray(edges, dtype=float) - TRACKED_LEAD
    tracked = interpolate(time_points, output, instants)
    slope = (interpolate(time_points, output, instants + SLOPE_STEP)
             - interpolate(time_points, output, instants - SLOPE_STEP)) / (2 * SLOPE_STEP)
    held = interpolate(time_points, output, np.asarray(edges, dtype=float) + HELD_DELAY)
    return HeldRecord(instants, tracked, slope, held)


def read_held(folder):
    """The 128 held samples of the whole circuit."""
    time_points, columns = read_table(os.path.join(folder, "held.dat"), ["v(outp,outn)"])
    check_end(time_points, HELD_STOP, "held")
    edges = FIRST_FALLING_EDGE + PERIOD * np.arange(COUNT)
    return held_record(time_points, columns["v(outp,outn)"], edges)


def tone(samples, cycles):
    """Complex amplitude X of the tone Re(X exp(j w t)) at a number of cycles in the record."""
    return complex(np.fft.rfft(samples)[cycles] / samples.size * 2)


def track_record(time_points, output, source):
    """Source tone and the output tones at f and 3f over whole cycles of the track run."""
    check_end(time_points, TRACK_STOP, "track")
    step = TRACK_CYCLES / FREQUENCY / TRACK_POINTS
    _, tracked = resample(time_points, output, TRACK_START, TRACK_START + TRACK_POINTS * step, step)
    _, driven = resample(time_points, source, TRACK_START, TRACK_START + TRACK_POINTS * step, step)
    tracked = tracked[:TRACK_POINTS]
    driven = driven[:TRACK_POINTS]
    if tracked.size != TRACK_POINTS:
        raise MeasurementError(f"the track record gives {tracked.size} points, not {TRACK_POINTS}")
    return TrackRecord(source=tone(driven, TRACK_CYCLES), first=tone(tracked, TRACK_CYCLES),
                       third=tone(tracked, 3 * TRACK_CYCLES),
                       hd3_dbc=spectrum.harmonic_dbc(tracked, TRACK_CYCLES, 3))


def read_track(folder):
    time_points, columns = read_table(os.path.join(folder, "track.dat"), ["v(outp,outn)", "v(srcp,srcn)"])
    return track_record(time_points, columns["v(outp,outn)"], columns["v(srcp,srcn)"])


def read_noise(folder):
    """Integrated track noise of the buffer run."""
    frequency, columns = read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum"], scale="frequency")
    if frequency[0] > NOISE_START * 1.001 or frequency[-1] < NOISE_STOP * 0.999:
        raise MeasurementError(f"the noise record spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {NOISE_START:.4g} to {NOISE_STOP:.4g} Hz")
    return spectrum.integrated_noise(frequency, columns["onoise_spectrum"])


def read_capacitance(path, frequencies, name):
    """Capacitance a side from the differential admittance of an AC current into two nodes."""
    frequency, columns = read_table(path, ["susceptance"], scale="frequency")
    if abs(frequency[0] / frequencies[0] - 1) > 1e-6 or abs(frequency[-1] / frequencies[1] - 1) > 1e-6:
        raise MeasurementError(f"{path}: the record spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {frequencies[0]:.4g} to {frequencies[1]:.4g} Hz")
    capacitance = 2 * columns["susceptance"] / (2 * math.pi * frequency)
    if not np.all(capacitance > 0):
        raise MeasurementError(f"{path}: the {name} does not look capacitive")
    spread = (capacitance.max() - capacitance.min()) / capacitance.mean()
    if spread > CAPACITANCE_SPREAD:
        raise MeasurementError(f"{path}: the {name} moves by {spread:.2%} over the record")
    return float(capacitance.mean())


def read_output(folder):
    points, columns = read_table(os.path.join(folder, "output_dc.dat"), ["v(bufp,bufn)", "common"],
                                 scale="v-sweep")
    if points.size != OUTPUT_POINTS or np.any(points != np.arange(OUTPUT_POINTS)):
        raise MeasurementError(f"the output sweep holds points {points.tolist()}, not 0 to {OUTPUT_POINTS - 1}")
    output = columns["v(bufp,bufn)"]
    offset = float(output[0])
    weights = tuple(float(value - offset) for value in output[1:1 + WEIGHT_POINTS])
    weights = tuple(-weight if (trim.MID_CODE >> bit) & 1 else weight for bit, weight in enumerate(weights))
    resistance = (output[-2] - output[-1]) / (2 * INJECTED_CURRENT)
    if not resistance > 0:
        raise MeasurementError(f"the buffer output resistance is {resistance:.4g} ohm")
    capacitance = read_capacitance(os.path.join(folder, "output_ac.dat"), OUTPUT_FREQUENCIES,
                                   "buffer output")
    source = Source(common_mode=float(columns["common"][0]), resistance=float(resistance) / 2,
                    capacitance=capacitance)
    return Output(offset, weights, source)


def read_source(folder):
    return read_output(folder).source


def read_sampler(folder):
    """Held records of the sampler alone, checked against the source plan."""
    time_points, columns = read_table(os.path.join(folder, "sampler.dat"), ["v(outp,outn)"])
    check_end(time_points, sampler_stop(), "sampler")
    steps, _ = sampler_plan()
    record = held_record(time_points, columns["v(outp,outn)"], [step.edge for step in steps])
    for index, step in enumerate(steps):
        if step.slope == 0 and abs(record.tracked[index] - step.level) > LEVEL_TOLERANCE:
            raise MeasurementError(f"the sampler tracks {record.tracked[index]:.4g} V at level {step.level:.4g} V")
        if step.slope != 0 and abs(record.slope[index] / step.slope - 1) > SLOPE_TOLERANCE:
            raise MeasurementError(f"the sampler tracks a slope of {record.slope[index]:.4g} V/s "
                                   f"on a ramp of {step.slope:.4g} V/s")
    return record


def read_hold(folder):
    return read_capacitance(os.path.join(folder, "hold.dat"), HOLD_FREQUENCIES, "hold node")


@dataclass(frozen=True)
class Records:
    held: HeldRecord
    track: TrackRecord
    noise: float
    output: Output
    sampler: HeldRecord
    hold_capacitance: float


def read_records(folder):
    return Records(held=read_held(folder), track=read_track(folder), noise=read_noise(folder),
                   output=read_output(folder), sampler=read_sampler(folder),
                   hold_capacitance=read_hold(folder))


# Figures

def trim_result(output, p0):
    """Trim search on the held offset at code 32, the buffer's offset plus p0.

    The comparator trips at zero, because the chopped search cancels its offset.
    """
    weights_mv = [weight * 1e3 for weight in output.weights]
    return trim.trim((output.offset + p0) * 1e3, weights_mv, 0.0, 0.0)


def fit_parameters(records, temperature):
    track = records.track
    gain, a3, pole_hz = phenda.fit_track(track.source, track.first, track.third, FREQUENCY)
    sampler = records.sampler
    p0, p1, p3, aperture, residual = phenda.fit_pedestal(sampler.tracked, sampler.slope,
                                                         sampler.held - sampler.tracked)
    found = trim_result(records.output, p0)
    weights_mv = [weight * 1e3 for weight in records.output.weights]
    v_res = trim.held_output(found.code, records.output.offset * 1e3, weights_mv) * 1e-3
    buffer_noise = phenda.excess_noise(records.noise, temperature, records.hold_capacitance)
    parameters = phenda.check(phenda.Parameters(
        gain=float(gain), a3=float(a3), pole_hz=float(pole_hz), p0=p0, p1=p1, p3=p3, aperture=aperture,
        v_res=v_res, buffer_noise=buffer_noise, temperature=temperature,
        hold_capacitance=records.hold_capacitance))
    return parameters, residual, found


def figures(folder, temperature):
    records = read_records(folder)
    parameters, residual, found = fit_parameters(records, temperature)
    path = os.path.join(folder, "phenda.params")
    phenda.write_parameters(path, parameters)
    parameters = phenda.read_parameters(path)

    # block figures
    output = records.output
    report("buffer_common_mode_v", output.source.common_mode)
    report("buffer_resistance_ohm", output.source.resistance)
    report("buffer_capacitance_ff", output.source.capacitance * 1e15)
    report("buffer_offset_mv", output.offset * 1e3)
    for bit, weight in enumerate(output.weights):
        report(f"weight{bit}_mv", weight * 1e3)
    report("trim_code", found.code)
    report("trim_residual_mv", found.residual_mv)
    report("pedestal_residual_mv", residual * 1e3)
    report("track_noise_uvrms", records.noise * 1e6)
    report("ktc_noise_uvrms", math.sqrt(phenda.sampled_noise(temperature, parameters.hold_capacitance)) * 1e6)

    # model parameters
    for name in phenda.NAMES:
        report(name, getattr(parameters, name))
    report("noise_uvrms", phenda.noise_rms(parameters) * 1e6)

    # transistor record of the whole circuit against the model on the same instants, noise off
    held = records.held
    model_held = phenda.held(parameters, held.instants, AMPLITUDE, FREQUENCY)
    transistor_sfdr, transistor_amplitude = spectrum.spectrum_figures(held.held, SIGNAL_BIN)
    model_sfdr, model_amplitude = spectrum.spectrum_figures(model_held, SIGNAL_BIN)
    report("track_hd3_dbc", records.track.hd3_dbc)
    report("held_hd3_dbc", spectrum.harmonic_dbc(held.held, SIGNAL_BIN, 3))
    report("model_hd3_dbc", spectrum.harmonic_dbc(model_held, SIGNAL_BIN, 3))
    report("transistor_sfdr_dbc", transistor_sfdr)
    report("transistor_gain_db", 20 * math.log10(transistor_amplitude / AMPLITUDE))
    report("model_sfdr_128_dbc", model_sfdr)
    report("model_gain_db", 20 * math.log10(model_amplitude / AMPLITUDE))
    report("agreement_db", abs(model_sfdr - transistor_sfdr))

    # long record with noise
    report("sfdr_dbc", spectrum.spectrum_figures(long_record(parameters), LONG_BIN)[0])


def long_record(parameters):
    """The model's 4096 held samples of 2017 cycles, with its seeded noise."""
    frequency = LONG_BIN / LONG_COUNT * SAMPLE_RATE
    instants = FIRST_FALLING_EDGE - TRACKED_LEAD + PERIOD * np.arange(LONG_COUNT)
    generator = np.random.default_rng(NOISE_SEED)
    return phenda.held(parameters, instants, AMPLITUDE, frequency, generator=generator)


def main():
    try:
        temperature = temperature_kelvin()
        parameters = deck_parameters()
        folder, header, netlist, kit = prepare_run()
        run_all(folder, plan_runs(folder, header, netlist, kit, parameters))
        figures(folder, temperature)
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
