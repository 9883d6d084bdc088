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

from model import phenda, spectrum  # noqa: E402
from model.spectrum import MeasurementError  # noqa: E402
from runs import (POWERED_START, BenchError, check_failures, deck_parameters,  # noqa: E402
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

# held run, the 128 samples of the sfdr bench
FIRST_FALLING_EDGE = 53.5e-9
TRACKED_LEAD = 60e-12  # tracked value before the clock edge, as in the pedestal bench
HELD_DELAY = 1.5e-9
SLOPE_STEP = 10e-12
HELD_STOP = 692e-9

# track run, clock high from 31 ns after six cycles that charge the bootstrap capacitors
# The pole comes from the lag of the fundamental in this run. An ac run would linearise about a
# clock-high operating point, where the bootstrap capacitors hold no charge and the switch is not boosted.
TRACK_START = 40e-9
TRACK_CYCLES = 8
TRACK_POINTS = 256
TRACK_STOP = 125e-9
NOISE_FREQUENCY = 100e6  # above the flicker corner of the buffer

WALL_LIMIT_SECONDS = 1200
END_TOLERANCE = 1e-12


# Decks

CIRCUIT = """
* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {ibias:.6g}

* 0.4 Vppd sine
Vsp srcp 0 dc {cm:.6g} sin({cm:.6g} 0.1 {{fin}}) ac 0.5
Vsn srcn 0 dc {cm:.6g} sin({cm:.6g} -0.1 {{fin}}) ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* clock, high is track
{clock}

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

.options method=gear reltol=1e-4 rshunt=1e12
"""

HELD_CLOCK = "Vclk clk 0 pulse(0 {vdd} 0.985n 30p 30p 2.47n 5n)"

TRACK_CLOCK = """Vclk clk 0 pwl(0 0 0.985n 0 1.015n {vdd} 3.485n {vdd} 3.515n 0
+ 5.985n 0 6.015n {vdd} 8.485n {vdd} 8.515n 0 10.985n 0 11.015n {vdd} 13.485n {vdd} 13.515n 0
+ 15.985n 0 16.015n {vdd} 18.485n {vdd} 18.515n 0 20.985n 0 21.015n {vdd} 23.485n {vdd} 23.515n 0
+ 25.985n 0 26.015n {vdd} 28.485n {vdd} 28.515n 0 30.985n 0 31.015n {vdd})"""

HELD_CONTROL = f"""set num_threads=1
{POWERED_START}
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(outp) v(outn)
tran 20p {HELD_STOP:.6g}
wrdata held.dat v(outp,outn)"""

# The noise runs about the operating point at t = 0, where the clock is low, as in the track bench.
TRACK_CONTROL = f"""set num_threads=1
{POWERED_START}
set wr_singlescale
set wr_vecnames
set numdgt=12
noise v(xdut.bufp,xdut.bufn) vsp dec 10 1e5 2e10
setplot noise1
wrdata noise.dat onoise_spectrum
save v(outp) v(outn) v(srcp) v(srcn)
tran 20p {TRACK_STOP:.6g}
wrdata track.dat v(outp,outn) v(srcp,srcn)"""


def deck_text(title, header, netlist, kit, clock, control, parameters):
    return f"""* {title}
.include {header}
.include {standard_cells(kit)}
.include {netlist}
.include {os.path.join(ROOT, "ip", "phenda_top.spice")}
.param fin={FREQUENCY:.9g}
{CIRCUIT.format(clock=clock, **parameters)}
.control
{control}
.endc
.end
"""


def write_decks(folder, header, netlist, kit, parameters):
    decks = {
        "held": deck_text("Phenda model, held sine", header, netlist, kit, HELD_CLOCK, HELD_CONTROL,
                          parameters),
        "track": deck_text("Phenda model, track-mode sine and noise", header, netlist, kit,
                           TRACK_CLOCK, TRACK_CONTROL, parameters),
    }
    paths = {}
    for name, text in decks.items():
        paths[name] = os.path.join(folder, f"{name}.sp")
        with open(paths[name], "w") as handle:
            handle.write(text)
    return paths


# Runs

def run_together(folder, decks, limit=WALL_LIMIT_SECONDS):
    """Run every deck as its own ngspice process at once, and wait for all of them."""
    started = time.monotonic()
    running = {}
    try:
        for name, deck in decks.items():
            log = open(os.path.join(folder, f"{name}.log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[name] = (process, log)
            print(f"started the {name} run, {deck}", flush=True)
        while running:
            for name in list(running):
                process, log = running[name]
                if process.poll() is None:
                    continue
                log.close()
                del running[name]
                print(f"the {name} run ended after {time.monotonic() - started:.0f} s", flush=True)
                if process.returncode != 0:
                    raise BenchError(f"ngspice exited with {process.returncode} in the {name} run, "
                                     f"see {os.path.join(folder, name + '.log')}")
            if running and time.monotonic() - started > limit:
                raise BenchError(f"the {', '.join(running)} run passed the wall limit of {limit} s")
            time.sleep(1)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()


def read_log(folder, name):
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        check_failures(handle.read(), f"ngspice, {name} run")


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
    offset: float
    first: complex
    third: complex
    hd3_dbc: float


def held_record(time_points, output):
    """Tracked value and slope just before each hold edge, and the held value after it."""
    check_end(time_points, HELD_STOP, "held")
    edges = FIRST_FALLING_EDGE + PERIOD * np.arange(COUNT)
    instants = edges - TRACKED_LEAD
    tracked = np.interp(instants, time_points, output)
    slope = (np.interp(instants + SLOPE_STEP, time_points, output)
             - np.interp(instants - SLOPE_STEP, time_points, output)) / (2 * SLOPE_STEP)
    held = np.interp(edges + HELD_DELAY, time_points, output)
    return HeldRecord(instants, tracked, slope, held)


def tone(samples, cycles):
    """Complex amplitude X of the tone Re(X exp(j w t)) at a number of cycles in the record."""
    return complex(np.fft.rfft(samples)[cycles] / samples.size * 2)


def track_record(time_points, output, source):
    """Source tone, DC and the output tones at f and 3f over whole cycles of the track run."""
    check_end(time_points, TRACK_STOP, "track")
    step = TRACK_CYCLES / FREQUENCY / TRACK_POINTS
    _, tracked = resample(time_points, output, TRACK_START, TRACK_START + TRACK_POINTS * step, step)
    _, driven = resample(time_points, source, TRACK_START, TRACK_START + TRACK_POINTS * step, step)
    tracked = tracked[:TRACK_POINTS]
    driven = driven[:TRACK_POINTS]
    if tracked.size != TRACK_POINTS:
        raise MeasurementError(f"the track record gives {tracked.size} points, not {TRACK_POINTS}")
    return TrackRecord(source=tone(driven, TRACK_CYCLES), offset=float(tracked.mean()),
                       first=tone(tracked, TRACK_CYCLES), third=tone(tracked, 3 * TRACK_CYCLES),
                       hd3_dbc=spectrum.harmonic_dbc(tracked, TRACK_CYCLES, 3))


def noise_density(frequency, density):
    if not frequency[0] <= NOISE_FREQUENCY <= frequency[-1]:
        raise MeasurementError(f"the noise record does not reach {NOISE_FREQUENCY:.3g} Hz")
    return float(np.interp(NOISE_FREQUENCY, frequency, density))


def read_records(folder):
    time_points, columns = read_table(os.path.join(folder, "held.dat"), ["v(outp,outn)"])
    held = held_record(time_points, columns["v(outp,outn)"])
    time_points, columns = read_table(os.path.join(folder, "track.dat"), ["v(outp,outn)", "v(srcp,srcn)"])
    track = track_record(time_points, columns["v(outp,outn)"], columns["v(srcp,srcn)"])
    frequency, columns = read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum"],
                                            scale="frequency")
    density = noise_density(frequency, columns["onoise_spectrum"])
    return held, track, density


# Figures

def fit_parameters(held, track, density, temperature):
    gain, a3, pole_hz = phenda.fit_track(track.source, track.first, track.third, FREQUENCY)
    p0, p1, p3, aperture, residual = phenda.fit_pedestal(held.tracked - track.offset, held.slope,
                                                         held.held - held.tracked)
    parameters = phenda.check(phenda.Parameters(
        gain=float(gain), a3=float(a3), pole_hz=float(pole_hz), p0=p0, p1=p1, p3=p3, aperture=aperture,
        v_res=track.offset, noise_density=density, temperature=temperature))
    return parameters, residual


def figures(folder, temperature):
    held, track, density = read_records(folder)
    parameters, residual = fit_parameters(held, track, density, temperature)
    path = os.path.join(folder, "phenda.params")
    phenda.write_parameters(path, parameters)
    parameters = phenda.read_parameters(path)
    for name in phenda.NAMES:
        report(name, getattr(parameters, name))
    report("pedestal_residual_mv", residual * 1e3)
    report("noise_uvrms", phenda.noise_rms(parameters) * 1e6)

    # held and track-mode distortion
    held_hd3 = spectrum.harmonic_dbc(held.held, SIGNAL_BIN, 3)
    report("track_hd3_dbc", track.hd3_dbc)
    report("held_hd3_dbc", held_hd3)
    report("hd3_difference_db", held_hd3 - track.hd3_dbc)
    if abs(held_hd3 - track.hd3_dbc) > 1:
        print("the held HD3 differs from the track-mode HD3 by more than 1 dB, "
              "so the hold edge adds a cubic term of its own, carried by p3", flush=True)
    else:
        print("the held HD3 lies within 1 dB of the track-mode HD3", flush=True)

    # transistor record against the model on the same instants, noise off
    transistor_sfdr, transistor_amplitude = spectrum.spectrum_figures(held.held, SIGNAL_BIN)
    model_held = phenda.held(parameters, held.instants, AMPLITUDE, FREQUENCY)
    model_sfdr, model_amplitude = spectrum.spectrum_figures(model_held, SIGNAL_BIN)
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
        decks = write_decks(folder, header, netlist, kit, parameters)
        run_together(folder, decks)
        for name in decks:
            read_log(folder, name)
        figures(folder, temperature)
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
