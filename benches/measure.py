# Phenda bench measurements

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.phenda import sampled_noise  # noqa: E402
from model.spectrum import MeasurementError, integrated_noise, spectrum_figures  # noqa: E402
from runs import BenchError, interpolate, read_table, report, resample, temperature_kelvin  # noqa: E402

PERIOD = 5e-9
RELEASE = 12e-9  # reset release in the calibrate and system benches
CALIBRATION_COLUMNS = ["v(done)", "v(vdd)"] + [f"v(code{bit})" for bit in range(6)]


def bandwidth_from_step(time, response, stimulus, start, stop, step=1e-12):
    """-3 dB frequency of the transfer from stimulus to response, from one step."""
    _, output = resample(time, response, start, stop, step)
    _, source = resample(time, stimulus, start, stop, step)
    output_slope = np.diff(output)
    source_slope = np.diff(source)
    if abs(source_slope.sum()) < 1e-12:
        raise MeasurementError("the stimulus has no step in the window")
    points = 1 << int(math.ceil(math.log2(len(output_slope) * 8)))
    transfer = np.fft.rfft(output_slope, points) / np.fft.rfft(source_slope, points)
    frequency = np.fft.rfftfreq(points, step)
    magnitude = np.abs(transfer / transfer[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("no -3 dB point in the response")
    upper = below[0]
    lower = upper - 1
    fraction = (magnitude[lower] - 1 / math.sqrt(2)) / (magnitude[lower] - magnitude[upper])
    return frequency[lower] + fraction * (frequency[upper] - frequency[lower])


def settle_time(time, response, step_time, tolerance, final=None):
    """Time from step_time until the response stays within tolerance of its final value."""
    after = time >= step_time
    if not np.any(after) or time[-1] <= step_time:
        raise MeasurementError("the record ends before the step")
    times = time[after]
    values = response[after]
    if final is None:
        final = values[-1]
    before = response[time < step_time]
    if len(before) == 0:
        raise MeasurementError("the record starts after the step")
    if abs(before[-1] - final) <= tolerance:
        raise MeasurementError("the response before the step already lies within the tolerance of its final value")
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise MeasurementError("the response never settles within the record")
    error_last = abs(values[last] - final)
    error_next = abs(values[last + 1] - final)
    fraction = (error_last - tolerance) / (error_last - error_next)
    return times[last] + fraction * (times[last + 1] - times[last]) - step_time


def pedestal_spread(tracked, held):
    """Spread (max - min) of held minus tracked values."""
    tracked = np.asarray(tracked, dtype=float)
    held = np.asarray(held, dtype=float)
    if tracked.shape != held.shape or tracked.size < 2:
        raise MeasurementError("pedestal needs matching tracked and held values at two inputs or more")
    pedestal = held - tracked
    return pedestal.max() - pedestal.min(), pedestal


def hold_instants(first_rising_edge, count, offset=4e-9, period=PERIOD):
    """Times inside the hold phases (clk high is track, the falling edge holds)."""
    return first_rising_edge + offset + period * np.arange(count)


def read_printed(path, names):
    """Values that an ngspice print wrote as "name = value" lines, each name exactly once."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            fields = line.split("=")
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: not a printed value: {line.strip()}")
            name = fields[0].strip()
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} is printed twice")
            try:
                values[name] = float(fields[1])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
            if not math.isfinite(values[name]):
                raise MeasurementError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing values {missing}")
    return values


SWITCH_COLUMNS = ["supply_v", "switch_track_p", "switch_track_n", "switch_op_p", "switch_op_n"]
SWITCH_MATCH = 0.01  # V, switch V_GS of the noise operating point against the transient


def switch_drive(values):
    """Least switch V_GS of the noise operating point, or None when the switches are not on in the
    track transient itself.

    A switch that is on sees most of the supply on its gate, so half the supply is the floor. The
    operating point must repeat the transient on both sides.
    """
    supply = values["supply_v"]
    if min(values["switch_track_p"], values["switch_track_n"]) < supply / 2:
        return None
    for side in "pn":
        track, held = values[f"switch_track_{side}"], values[f"switch_op_{side}"]
        if abs(held - track) > SWITCH_MATCH:
            raise MeasurementError(f"switch V_GS on side {side} is {held:.4f} V at the noise operating point "
                                   f"against {track:.4f} V in the transient")
    least = min(values["switch_op_p"], values["switch_op_n"])
    if least < supply / 2:
        raise MeasurementError(f"switch V_GS of {least:.4f} V at the noise operating point is below half "
                               f"the supply, so the switch is not on")
    return least


CAPACITANCE_COLUMNS = ["impedance_re", "impedance_im"]


def hold_capacitance(frequency, real, imaginary, angle_deg=1.0, spread=0.02):
    """Differential hold node capacitance from the impedance that 0.5 A into outp and out of outn
    meet. It is 1 / (j w C), where 1 / C is the mean of the inverse node capacitances, so 2kT/C is
    the kT/C noise of outp - outn."""
    if np.any(imaginary >= 0):
        raise MeasurementError("the hold node impedance is not capacitive")
    if np.any(np.abs(real) > math.tan(math.radians(angle_deg)) * np.abs(imaginary)):
        raise MeasurementError(f"the hold node impedance is more than {angle_deg} degree from -90 degrees")
    capacitance = -1 / (2 * math.pi * frequency * imaginary)
    if capacitance.max() > capacitance.min() * (1 + spread):
        raise MeasurementError("the hold node capacitance changes with frequency")
    return float(capacitance.mean())


NOISE_RANGE = (1e4, 1e11)
NOISE_LOADS = ["onoise_n.xdut.xbuf.xrlp.nr1", "onoise_n.xdut.xbuf.xrln.nr1"]
NOISE_COVERAGE = 0.05


def noise_coverage(frequency, density, total, share=NOISE_COVERAGE, span=NOISE_RANGE):
    """Check that the record spans the noise range and that the noise falls off at both ends.

    The lowest decade must hold under share of the power, because flicker noise adds about as much
    in every decade below it. A single-pole tail past the last point, density^2 * frequency, must
    be under share of the power too.
    """
    if frequency[0] > span[0] * (1 + 1e-6) or frequency[-1] < span[1] * (1 - 1e-6):
        raise MeasurementError(f"the noise record covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                               f"not {span[0]:.4g} to {span[1]:.4g} Hz")
    lowest = frequency <= frequency[0] * 10 * (1 + 1e-6)
    if integrated_noise(frequency[lowest], density[lowest]) ** 2 > share * total ** 2:
        raise MeasurementError("the lowest decade of the noise record holds more than "
                               f"{share:.0%} of the power, so the lower end decides the figure")
    if density[-1] ** 2 * frequency[-1] > share * total ** 2:
        raise MeasurementError("the noise density has not fallen off by the end of the record")


def noise_parts(frequency, density, loads, capacitance, temperature):
    """Integrated output noise, the kT/C of the hold nodes, the excess over it and the share of
    the load resistors, all as mean squares in V^2 but the share."""
    total = integrated_noise(frequency, density)
    if total <= 0:
        raise MeasurementError("the output noise is zero")
    noise_coverage(frequency, density, total)
    for name, load in loads.items():
        if np.any(load <= 0):
            raise MeasurementError(f"{name}: the load resistor gives no noise over part of the record")
    ktc = sampled_noise(temperature, capacitance)
    load_power = sum(integrated_noise(frequency, load) ** 2 for load in loads.values())
    return total ** 2, ktc, total ** 2 - ktc, load_power / total ** 2


def signed_root(power):
    """Root of a mean square, negative when the mean square is."""
    return math.copysign(math.sqrt(abs(power)), power)


def measure_track(folder):
    temperature = temperature_kelvin()
    time, columns = read_table(os.path.join(folder, "track.dat"), ["v(outp,outn)", "v(srcp,srcn)"])
    bandwidth = bandwidth_from_step(time, columns["v(outp,outn)"], columns["v(srcp,srcn)"],
                                    start=43.5e-9, stop=49.5e-9)
    report("bandwidth_mhz", bandwidth / 1e6)

    # operating point of the noise analysis
    # With the switches off in the transient itself, print no noise figure and end normally. The
    # bandwidth row then fails on its figure, and signoff counts a planted fault as caught only
    # by a run that ends normally.
    drive = switch_drive(read_printed(os.path.join(folder, "switch.txt"), SWITCH_COLUMNS))
    if drive is None:
        print("the switches are not on in the track transient, so no track noise is estimated", flush=True)
        return
    report("switch_vgs_v", drive)

    # hold node capacitance in hold
    frequency, impedance = read_table(os.path.join(folder, "capacitance.dat"), CAPACITANCE_COLUMNS,
                                      scale="frequency")
    capacitance = hold_capacitance(frequency, impedance["impedance_re"], impedance["impedance_im"])
    report("hold_capacitance_ff", capacitance * 1e15)

    # track noise and its parts
    frequency, noise = read_table(os.path.join(folder, "noise.dat"), ["onoise_spectrum"] + NOISE_LOADS,
                                  scale="frequency")
    total, ktc, excess, load_share = noise_parts(frequency, noise["onoise_spectrum"],
                                                 {name: noise[name] for name in NOISE_LOADS},
                                                 capacitance, temperature)
    report("ktc_uvrms", math.sqrt(ktc) * 1e6)
    report("excess_uvrms", signed_root(excess) * 1e6)
    report("load_share", load_share)
    report("noise_uvrms", math.sqrt(total) * 1e6)


# sampler devices as drain, gate, source, with {side} for p or n
SAMPLER_DEVICES = {
    "switch": ("buf{side}", "boost{side}", "out{side}"),
    "charge": ("vdd", "boost{side}", "top{side}"),
    "bottom": ("bot{side}", "release{side}", "vss"),
    "topplate": ("top{side}", "gatep{side}", "boost{side}"),
    "input": ("bot{side}", "boost{side}", "buf{side}"),
    "kick": ("gatep{side}", "track", "bot{side}"),
    "follow": ("gatep{side}", "boost{side}", "bot{side}"),
    "off": ("gatep{side}", "track", "vdd"),
    "cascode": ("boost{side}", "vdd", "mid{side}"),
    "down": ("mid{side}", "track_b", "vss"),
    "mid": ("mid{side}", "track_b", "vdd"),
    "release_n": ("release{side}", "mid{side}", "vss"),
    "release_p": ("release{side}", "mid{side}", "vdd"),
}
OVER_RANGE = (53e-9, 70e-9)
SETTLE_END = 50e-9


def sampler_column(net):
    """Column of a sampler net in the stress record."""
    if net in ("outp", "outn", "vdd"):
        return f"v({net})"
    if net in ("bufp", "bufn", "track", "track_b"):
        return f"v(xdut.{net})"
    return f"v(xdut.xsam.{net})"


def device_stress(columns, window):
    """Largest of |V_DS|, |V_GS| and |V_GD| of each sampler device over both sides."""
    stress = {}
    for device, terminals in SAMPLER_DEVICES.items():
        worst = 0.0
        for side in "pn":
            drain, gate, source = [
                np.zeros(np.count_nonzero(window)) if net == "vss" else columns[sampler_column(net.format(side=side))][window]
                for net in terminals]
            pairs = np.abs(np.stack([drain - source, gate - source, gate - drain]))
            worst = max(worst, float(pairs.max()))
        stress[device] = worst
    return stress


def stress_columns():
    nets = {net.format(side=side) for terminals in SAMPLER_DEVICES.values()
            for net in terminals for side in "pn"} - {"vss"}
    return sorted(sampler_column(net) for net in nets)


def measure_step(folder):
    time, columns = read_table(os.path.join(folder, "step.dat"), ["v(outp,outn)"])
    response = columns["v(outp,outn)"]
    if time[-1] < SETTLE_END - 1e-12:
        raise MeasurementError("the step record ends before the settling window")
    window = time <= SETTLE_END
    settle = settle_time(time[window], response[window], step_time=41.2e-9, tolerance=1e-3)
    report("settle_ns", settle * 1e9)

    time, columns = read_table(os.path.join(folder, "stress.dat"), stress_columns())
    window = (time >= OVER_RANGE[0]) & (time <= OVER_RANGE[1])
    if time[-1] < OVER_RANGE[1] - 1e-12:
        raise MeasurementError("the stress record ends before the over-range input")
    stress = device_stress(columns, window)
    for device, value in stress.items():
        report(f"stress_{device}_v", value)
    report("stress_max_v", max(stress.values()))


def measure_pedestal(folder):
    time, columns = read_table(os.path.join(folder, "pedestal.dat"), ["v(outp,outn)"])
    output = columns["v(outp,outn)"]
    falling_edges = 3.5e-9 + PERIOD * (np.arange(5) * 4 + 7)
    tracked = interpolate(time, output, falling_edges - 60e-12)
    held = interpolate(time, output, falling_edges + 1.5e-9)
    spread, pedestal = pedestal_spread(tracked, held)
    for index, value in enumerate(pedestal):
        report(f"pedestal{index}_mv", value * 1e3)
    report("spread_mv", spread * 1e3)


def measure_sine(folder, filename, first_edge, extra=(), amplitude=0.2, count=128, signal_bin=63):
    time, columns = read_table(os.path.join(folder, filename), ["v(outp,outn)", *extra])
    samples = interpolate(time, columns["v(outp,outn)"], hold_instants(first_edge, count))
    sfdr, held_amplitude = spectrum_figures(samples, signal_bin)
    np.savetxt(os.path.join(folder, "held_samples.txt"), samples)
    return sfdr, 20 * math.log10(held_amplitude / amplitude), time, columns


HEADROOM_COLUMNS = ["vds_pos", "vdsat_pos", "vds_neg", "vdsat_neg"]
SFDR_TRACK_EDGE = 50.985e-9  # a rising clock edge of the sfdr bench, before the first held sample
SFDR_FIRST_EDGE = 51e-9


def triode_margin(time, columns, start, last_sample, track_window=None, period=PERIOD):
    """Least V_DS - V_DSAT of the two buffer input devices from start to the end of the record,
    which must reach last_sample, or only where the time after each track edge at
    start + k * period lies inside track_window."""
    if time[-1] < last_sample:
        raise MeasurementError("the headroom record ends before the last held sample")
    window = time >= start
    if track_window is not None:
        phase = (time - start) % period
        window &= (phase >= track_window[0]) & (phase <= track_window[1])
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the headroom record ends before the sine record starts")
    margins = [columns[f"vds_{side}"][window] - columns[f"vdsat_{side}"][window] for side in ("pos", "neg")]
    return float(min(margin.min() for margin in margins))


def measure_sfdr(folder):
    sfdr, gain, _, _ = measure_sine(folder, "sfdr.dat", first_edge=SFDR_FIRST_EDGE)
    report("sfdr_dbc", sfdr)
    report("gain_db", gain)

    # V_DSAT is the PSP model's own saturation voltage (vdss), which sits well
    # above the square-law overdrive in moderate inversion.
    time, columns = read_table(os.path.join(folder, "headroom.dat"), HEADROOM_COLUMNS)
    last_sample = hold_instants(SFDR_FIRST_EDGE, 128)[-1]
    report("headroom_mv", triode_margin(time, columns, SFDR_TRACK_EDGE, last_sample) * 1e3)

    # Judge the last 1.5 ns of each track phase apart. The charge of the hold capacitors
    # pulls the outputs down for about 0.5 ns after each track edge, and the pair
    # leaves triode again long before the hold edge.
    settled = triode_margin(time, columns, SFDR_TRACK_EDGE, last_sample, track_window=(1.0e-9, 2.5e-9))
    report("headroom_settled_mv", settled * 1e3)


def logic_threshold(columns):
    """Half the supply, the level at which a logic output counts as high."""
    return float(np.median(columns["v(vdd)"])) / 2


def calibration_figures(time, columns, release):
    threshold = logic_threshold(columns)
    high = np.nonzero(columns["v(done)"] > threshold)[0]
    if len(high) == 0:
        raise MeasurementError("done never rises")
    done_time = time[high[0]]
    cycles = math.ceil((done_time - release) / PERIOD - 1e-3)
    code = sum((1 << bit) for bit in range(6) if columns[f"v(code{bit})"][-1] > threshold)
    return done_time, cycles, code


def crossing_times(time, signal, level):
    """Times at which a signal crosses a level, each with True for a rising crossing."""
    above = signal > level
    indices = np.nonzero(above[1:] != above[:-1])[0]
    crossings = []
    for index in indices:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        crossings.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return crossings


def decision_arrivals(rising_edges, hold_edges, events):
    """Delay of each comparator transition from the rising edge that starts its cycle.

    A transition is timed from the hold edge before it, because the comparator fires only in the
    hold phase, so a decision that lands after the next rising edge still counts in full.
    """
    rising_edges = np.sort(np.asarray(rising_edges, dtype=float))
    hold_edges = np.sort(np.asarray(hold_edges, dtype=float))
    arrivals = []
    for event in events:
        holds = hold_edges[hold_edges < event]
        if len(holds) == 0:
            raise MeasurementError(f"no hold edge before the comparator transition at {event:.4g} s")
        starts = rising_edges[rising_edges < holds[-1]]
        if len(starts) == 0:
            raise MeasurementError(f"no rising clock edge before the hold edge at {holds[-1]:.4g} s")
        arrivals.append((holds[-1], event - starts[-1]))
    return arrivals


def latest_arrival(arrivals, held_at, smallest_residue):
    """Latest arrival among decisions on a held residue of at least smallest_residue."""
    delays = [delay for hold, delay in arrivals if abs(held_at(hold)) >= smallest_residue]
    if not delays:
        raise MeasurementError(f"no decision on a residue of {smallest_residue * 1e3:.3g} mV or more")
    return max(delays)


def earliest_arrival(arrivals):
    """Earliest arrival among all decisions, the first moment at which cmp_out can change in a cycle."""
    if not arrivals:
        raise MeasurementError("no comparator decision in the search")
    return min(delay for _, delay in arrivals)


def settling_error(time, tracked, code, hold_edges, start, stop, period=PERIOD):
    """Largest difference between the held value at the first hold edge after a code change and
    the held value one period later, for codes that stay unchanged through both edges before stop."""
    hold_edges = np.sort(np.asarray(hold_edges, dtype=float))
    changes = [time[index + 1] for index in np.nonzero(np.diff(code))[0] if start < time[index + 1] < stop]
    errors = []
    for change in changes:
        later = hold_edges[hold_edges > change]
        if len(later) == 0:
            raise MeasurementError(f"no hold edge after the code change at {change:.4g} s")
        first, repeat = later[0], later[0] + period
        if repeat > time[-1]:
            raise MeasurementError(f"the record ends before the hold edge at {repeat:.4g} s")
        span = (time >= change) & (time <= repeat)
        if repeat >= stop or np.any(code[span] != code[span][0]):
            continue
        errors.append(abs(float(np.diff(interpolate(time, tracked, [first, repeat]))[0])))
    if not errors:
        raise MeasurementError("no code is held for two hold edges")
    return max(errors)


def decision_timing(time, columns, done_time, hold_lead=20e-12, held_delay=0.5e-9, smallest_residue=1e-3):
    """Latest cmp_out arrival after the rising edge, for decisions on at least 1 mV and for all,
    the earliest arrival of any decision, and the DAC settling error at the hold edge that judges
    each trial code, during the search.

    The input short is on, so the held output is the residue that the comparator judges.
    """
    threshold = logic_threshold(columns)
    clock = crossing_times(time, columns["v(clk)"], threshold)
    rising = [edge for edge, up in clock if up]
    falling = [edge for edge, up in clock if not up]
    transitions = [moment for moment, _ in crossing_times(time, columns["v(cmp_out)"], threshold)
                   if RELEASE < moment < done_time]
    arrivals = decision_arrivals(rising, falling, transitions)
    held_at = lambda hold: float(interpolate(time, columns["v(outp,outn)"], hold + held_delay))
    code = sum((columns[f"v(code{bit})"] > threshold) * (1 << bit) for bit in range(6))
    hold_edges = [edge - hold_lead for edge in falling]
    return (latest_arrival(arrivals, held_at, smallest_residue),
            latest_arrival(arrivals, held_at, 0.0),
            earliest_arrival(arrivals),
            settling_error(time, columns["v(outp,outn)"], code, hold_edges, RELEASE, done_time))


PREAMP_DEVICES = ["pair_n", "pair_p", "cascode_n", "cascode_p"]
PREAMP_COLUMNS = ["v(cmp_en)"] + [f"{name}_{device}" for device in PREAMP_DEVICES for name in ("vds", "vdsat")]


def saturation_margin(time, columns, start, stop):
    """Least V_DS - V_DSAT over the preamplifier pair and cascodes from start to stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("the preamplifier record has no points in the search")
    return float(min((columns[f"vds_{device}"][window] - columns[f"vdsat_{device}"][window]).min()
                     for device in PREAMP_DEVICES))


def search_window(time, enable, threshold, settle=5 * PERIOD):
    """From settle after cmp_en rises to the moment it falls again."""
    high = np.nonzero(enable > threshold)[0]
    if len(high) == 0:
        raise MeasurementError("cmp_en never rises")
    low_after = np.nonzero(enable[high[0]:] <= threshold)[0]
    if len(low_after) == 0:
        raise MeasurementError("cmp_en never falls, so the record ends inside the search")
    return time[high[0]] + settle, time[high[0] + low_after[0]]


def measure_calibrate(folder):
    names = ["v(outp,outn)", "v(inp,inn)", "v(short_en)", "v(clk)", "v(cmp_out)"] + CALIBRATION_COLUMNS
    time, columns = read_table(os.path.join(folder, "calibrate.dat"), names)
    done_time, cycles, code = calibration_figures(time, columns, RELEASE)
    report("cycles", cycles)
    report("code", code)

    arrival, latest, earliest, settling = decision_timing(time, columns, done_time)
    report("cmp_arrival_ns", arrival * 1e9)
    report("cmp_arrival_any_ns", latest * 1e9)
    report("cmp_earliest_ns", earliest * 1e9)
    report("settle_error_mv", settling * 1e3)

    # Start five periods after cmp_en rises. The preamplifier bias starts with cmp_en,
    # and the search uses no decision before the sixth rising edge.
    preamp_time, preamp = read_table(os.path.join(folder, "preamp.dat"), PREAMP_COLUMNS)
    start, stop = search_window(preamp_time, preamp["v(cmp_en)"], logic_threshold(columns))
    report("preamp_margin_mv", saturation_margin(preamp_time, preamp, start, stop) * 1e3)

    shorted = (columns["v(short_en)"] > logic_threshold(columns)) & (time > RELEASE + 2 * PERIOD)
    if not np.any(shorted):
        raise MeasurementError("short_en is never high during the search")
    report("short_mv", float(np.max(np.abs(columns["v(inp,inn)"][shorted]))) * 1e3)

    first_edge = 1e-9 + PERIOD * math.ceil((done_time - 1e-9) / PERIOD) + 2 * PERIOD
    held = interpolate(time, columns["v(outp,outn)"], hold_instants(first_edge, 4))
    report("offset_mv", float(held.mean()) * 1e3)


def measure_system(folder):
    first_edge = 251e-9
    extra = ["i(vdd)"] + CALIBRATION_COLUMNS
    sfdr, gain, time, columns = measure_sine(folder, "system.dat", first_edge=first_edge, extra=extra)
    done_time, cycles, code = calibration_figures(time, columns, RELEASE)
    if done_time > first_edge - PERIOD / 5:
        raise MeasurementError("calibration did not end before the sine record")
    stop = first_edge + 128 * PERIOD
    if time[-1] < stop - 1e-12:
        raise MeasurementError("the system record ends before the end of the sine record")
    window = (time >= first_edge) & (time <= stop)
    power = -columns["v(vdd)"][window] * columns["i(vdd)"][window]
    average = np.trapezoid(power, time[window]) / (time[window][-1] - time[window][0])
    if average <= 0:
        raise MeasurementError("the supply delivers no power, so i(vdd) has the wrong sign")
    report("cycles", cycles)
    report("code", code)
    report("sfdr_dbc", sfdr)
    report("gain_db", gain)
    report("power_mw", average * 1e3)


def measure_sampler(folder):
    time, columns = read_table(os.path.join(folder, "sampler.dat"), ["v(outp,outn)", "v(srcp,srcn)"])
    bandwidth = bandwidth_from_step(time, columns["v(outp,outn)"], columns["v(srcp,srcn)"],
                                    start=43.5e-9, stop=49.5e-9)
    report("bandwidth_mhz", bandwidth / 1e6)


MEASUREMENTS = {
    "track": measure_track,
    "step": measure_step,
    "pedestal": measure_pedestal,
    "sfdr": measure_sfdr,
    "calibrate": measure_calibrate,
    "system": measure_system,
    "sampler": measure_sampler,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MEASUREMENTS:
        print(f"usage: measure.py {{{'|'.join(MEASUREMENTS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    print(f"measuring {arguments[0]} in {folder}", flush=True)
    try:
        MEASUREMENTS[arguments[0]](folder)
    except (MeasurementError, BenchError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
