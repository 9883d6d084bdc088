# Phenda trim yield

import math
import os
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import trim  # noqa: E402
from runs import (NOMINAL_PARAMETERS, POWERED_START, BenchError, check_failures,  # noqa: E402
                  deck_parameters, prepare_run, run_ngspice, standard_cells)

PERIOD = 5e-9
FIRST_EDGE = 1e-9  # first rising clock edge, the start of a track phase
TIME_STEP = "50p"
SHORTED_SOURCE = 0.128  # differential source for the gain of the shorted input
OPEN_SOURCE = 0.01  # differential source for the buffer gain in normal mode
INJECTED_OFFSET_MV = 15.0  # the input offset of the calibration case, either sign
FINE_MARGIN_LSB = (0.5, 0.5)  # fine window beyond the step below a search result, and above it
FINE_STEPS = 4
NORMAL_WARM_CYCLES = 1
START_WARM_CYCLES = 5  # cycles from reset release to search A in phenda_cal
SEARCH_WARM_CYCLES = 1  # one evaluation at code 32 leaves the comparator as the logic's repeats do
CHECK_CYCLES = 1
SEARCH_BITS = trim.BITS
NOMINAL_COMMON_MODE = NOMINAL_PARAMETERS["cm"]
MID_CODE = trim.MID_CODE
CYCLE_FIELDS = 11
OPERATING_FIELDS = 7
LABELS = ["warm", "offset", "straight_warm", "straight_search", "straight_fine",
          "crossed_warm", "crossed_search", "crossed_fine", "check"]
LOGIC_INPUTS = [f"code{bit}" for bit in range(SEARCH_BITS)] + ["short_en", "cmp_en", "swap"]


@dataclass(frozen=True)
class Cycle:
    label: str
    index: int
    time: float
    code: int
    source: float
    short: int
    enable: int
    swap: int
    held: float
    cmp_out: int


@dataclass(frozen=True)
class OperatingPoint:
    label: str
    index: int
    code: int
    short: int
    source: float
    output: float


def operating_points():
    """Label, code, short and source of each operating point, in the order the deck runs them."""
    points = [("mid", MID_CODE, 0, 0.0)]
    points += [("weight", code, 0, 0.0) for code in weight_codes()]
    points += [("shorted", MID_CODE, 1, SHORTED_SOURCE), ("open", MID_CODE, 0, OPEN_SOURCE)]
    return points


# Deck

# A sample is two ngspice runs of one netlist with one seed, so both draw the same mismatch. The
# first weighs the DAC bits in one DC sweep, where each point starts from the one before it and
# the clock source holds its DC value high, so the track switches give the hold nodes a DC path.
# The second clocks the chain from a transient start of the powered circuit. A transient start
# after the sweep in the same run failed at fs, -40 C and 1.32 V, and so did the DC solver there
# with the clock low.
IDLE_POINT = -1


def point_levels(name):
    """Change of a logic source from its level at code 32, in units of vhigh, at each operating point."""
    changes = []
    for _, code, short, _ in operating_points():
        if name.startswith("code"):
            bit = int(name[4:])
            changes.append(((MID_CODE >> bit) & 1) - ((code >> bit) & 1))
        elif name == "short_en":
            changes.append(-short)
        else:
            changes.append(0)
    return changes


def point_steps(changes):
    """pwl arguments that step to each change at its point index, and hold 0 at the idle point."""
    pairs = [(IDLE_POINT - 0.5, 0.0), (IDLE_POINT + 0.5, 0.0)]
    for index, change in enumerate(changes):
        pairs += [(index - 0.25, change), (index + 0.25, change)]
    return ", ".join(f"{x:g}, {y:g}" for x, y in pairs)


class Script:
    """The control lines that set the circuit's operating points and step it one clock cycle at a time."""

    def __init__(self, common_mode):
        self.common_mode = common_mode
        self.lines = []
        self.cycles = 0

    def add(self, *lines):
        self.lines.extend(lines)

    def set(self, **values):
        for name, value in values.items():
            self.add(f"let {name} = {value}")

    def apply_inputs(self):
        # Each logic input is driven through a kit inverter, so its source carries the inverse level
        for bit in range(SEARCH_BITS):
            self.add(f"let level = vhigh * (1 - floor(code / {1 << bit}) + 2 * floor(code / {2 << bit}))",
                     f"alter vcode{bit} dc = $&level")
        for name in ("short", "enable", "swap"):
            self.add(f"let level = vhigh * (1 - {name})", f"alter v{name} dc = $&level")
        self.add(f"let level = {self.common_mode} + source / 2", "alter vsp dc = $&level",
                 f"let level = {self.common_mode} - source / 2", "alter vsn dc = $&level")

    def operating_points(self):
        # Sweep the point source over every operating point from code 32
        self.set(code=MID_CODE, short=0, source=0, enable=0, swap=0)
        self.apply_inputs()
        planned = operating_points()
        self.add(f"dc vpoint 0 {len(planned) - 1} 1",
                 "let output = v(xdut.bufp) - v(xdut.bufn)")
        for index, (label, code, short, source) in enumerate(planned):
            self.add(f"let value = output[{index}]",
                     f'echo "trim_op {label} {index} {code} {short} {source:g} $&value"')

    def run_cycle(self, label):
        # Apply this cycle's inputs at its rising edge, run to the next edge, then read the
        # held output and the decision that the logic would latch there.
        self.apply_inputs()
        self.add(f"tran {TIME_STEP} $&stop_time" if self.cycles == 0 else "resume")
        self.add("let last = length(time) - 1",
                 "let now = time[last]",
                 "let held = v(outp)[last] - v(outn)[last]",
                 "let decision = v(cmp_out)[last] gt vhigh / 2",
                 f'echo "trim_cycle {label} {self.cycles} $&now $&code $&source $&short $&enable '
                 f'$&swap $&held $&decision"')
        self.cycles += 1

    def dac_figures(self, weights, lsb, shorted):
        # Keep the bit weights, the LSB and the shorted gain of the sweep for the fine windows
        for bit, weight in enumerate(weights):
            self.add(f"let weight{bit} = {weight:.9g}")
        self.add(f"let lsb = {lsb:.9g}", f"let shorted = {shorted:.9g}")

    def fine_window(self, prefix):
        # Span the step below the search result, at least one LSB, with half an LSB either side,
        # so a wide step at a carry still brackets the trip point.
        next_bits = [f"(floor((code + 1) / {1 << bit}) - 2 * floor((code + 1) / {2 << bit}))" for bit in range(SEARCH_BITS)]
        bits = [f"(floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))" for bit in range(SEARCH_BITS)]
        drop = " + ".join(f"weight{bit} * ({bits[bit]} - {next_bits[bit]})" for bit in range(SEARCH_BITS))
        below, above = FINE_MARGIN_LSB
        self.add(f"let drop = {drop}",
                 "if drop lt lsb", "let drop = lsb", "end",
                 f"if code eq {(1 << SEARCH_BITS) - 1}", "let drop = lsb", "end",
                 f"let lower = -(drop + {below} * lsb) / shorted",
                 f"let upper = {above} * lsb / shorted",
                 f'echo "trim_window {prefix} $&lower $&upper"')

    def search(self, crossed, result):
        # SAR from the MSB as in phenda_cal; search B keeps a bit on a low decision
        # phenda_cal reads each trial on its first evaluation and holds the code for a second one,
        # which repeats the same residue, so one cycle a trial leaves the comparator as the logic does.
        prefix = "crossed" if crossed else "straight"
        self.set(code=MID_CODE, source=0, swap=int(crossed))
        for _ in range(SEARCH_WARM_CYCLES if crossed else START_WARM_CYCLES):
            self.run_cycle(f"{prefix}_warm")
        trial = MID_CODE
        while trial:
            self.run_cycle(f"{prefix}_search")
            self.add("let keep = 1 - decision" if crossed else "let keep = decision",
                     "if keep eq 0", f"let code = code - {trial}", "end")
            trial >>= 1
            if trial:
                self.add(f"let code = code + {trial}")
        self.add(f"let {result} = code")

        # Bisect a differential source step at the search result for the fraction of an LSB
        self.fine_window(prefix)
        for _ in range(FINE_STEPS):
            self.add("let source = (lower + upper) / 2")
            self.run_cycle(f"{prefix}_fine")
            self.add("let keep = 1 - decision" if crossed else "let keep = decision",
                     "if keep eq 1", "let upper = source", "else", "let lower = source", "end")


@dataclass(frozen=True)
class DacFigures:
    """Bit weights and LSB in V at the buffer output, and the gain of the shorted input."""
    weights: tuple
    lsb: float
    shorted: float


IDEAL_DAC = DacFigures(tuple(-0.001 * (1 << bit) for bit in range(SEARCH_BITS)), 0.001, 0.03)


def sweep_script(common_mode=NOMINAL_COMMON_MODE):
    # Weigh the bits at the buffer output from operating points. The held weights of a clocked run
    # at slow_cold followed them within 0.3 %, because the sampler's pedestal is common to every code.
    script = Script(common_mode)
    script.add("set num_threads=1", "save v(xdut.bufp) v(xdut.bufn)", "let vhigh = @vsupply[dc]")
    script.operating_points()
    return script.lines


def control_script(common_mode=NOMINAL_COMMON_MODE, dac=IDEAL_DAC):
    script = Script(common_mode)
    script.dac_figures(dac.weights, dac.lsb, dac.shorted)
    figures_end = len(script.lines)

    # clocked chain, straight then crossed, with the comparator on from the start as after reset
    script.set(code=MID_CODE, source=0, short=1, enable=1, swap=0)
    script.search(crossed=False, result="search_a")
    script.search(crossed=True, result="search_b")

    # normal mode at code 32 for the held offset
    script.set(code=MID_CODE, source=0, short=0, enable=0, swap=0)
    for _ in range(NORMAL_WARM_CYCLES):
        script.run_cycle("warm")
    script.run_cycle("offset")

    # normal mode at the rounded mean of the chain's own searches
    script.set(code="floor((search_a + search_b + 1) / 2)", source=0, short=0, enable=0, swap=0)
    for _ in range(CHECK_CYCLES):
        script.run_cycle("check")

    stop_times = [FIRST_EDGE + PERIOD * (cycle + 1) for cycle in range(script.cycles)]
    head = ["set num_threads=1",
            "save v(outp) v(outn) v(cmp_out)",
            "let vhigh = @vsupply[dc]",
            POWERED_START]
    stops = [f"let stop_time = {stop_times[-1] + PERIOD / 10:.6g}"]
    stops += [f"stop when time = {time:.6g}" for time in stop_times]
    lines = head + script.lines[:figures_end] + stops + script.lines[figures_end:]
    return lines, script.cycles


def weight_codes():
    """Codes that differ from 32 in one bit: 0 for the MSB, 32 + 2^k below it."""
    return [MID_CODE ^ (1 << bit) for bit in range(SEARCH_BITS)]


def logic_input(node, source):
    return (f"{source} {node}_level {node}_point dc {{vdd}}\n"
            f"B{node} {node}_point 0 V = {{vdd}} * pwl(v(point), {point_steps(point_levels(node))})\n"
            f"Xdrive_{node} {node} {node}_level vdd vss sg13g2_inv_1")


def source_input(name, sign, common_mode):
    steps = point_steps([sign * source / 2 for _, _, _, source in operating_points()])
    return (f"V{name} src{name[1]} src{name[1]}_point dc {common_mode:.6g}\n"
            f"B{name} src{name[1]}_point 0 V = pwl(v(point), {steps})")


def write_deck(path, header_path, netlist_path, kit, parameters, lines):
    """A deck of the sample's netlist with these control lines. Both runs of a sample use it."""
    sources = [f"vcode{bit}" for bit in range(SEARCH_BITS)] + ["vshort", "venable", "vswap"]
    deck = f"""* Phenda trim yield sample
.include {header_path}
.include {standard_cells(kit)}
.include {netlist_path}
.include {os.path.join(ROOT, "ip", "phenda_top.spice")}

* supply and bias
Vsupply vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc {parameters['ibias']:.6g}

* quiet source, stepped only in the gain and fine cycles and at two operating points
{source_input("sp", 1, parameters["cm"])}
{source_input("sn", -1, parameters["cm"])}
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock, high is track and held high in the DC sweep
Vclk clk 0 dc {{vdd}} pulse(0 {{vdd}} 0.985n 30p 30p 2.47n 5n)

* operating point index, parked at {IDLE_POINT} outside the DC sweep
Vpoint point 0 dc {IDLE_POINT}

* logic inputs through kit inverters, set at each rising edge by the control lines
{chr(10).join(logic_input(node, source) for node, source in zip(LOGIC_INPUTS, sources))}

Xdut inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5 swap short_en cmp_en cmp_out vdd vss phenda_top

* next stage
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u

* decision flop and route to the logic
* The route is taken as 100 um of Metal2 at 0.2 fF/um, half inside the IP and half across the logic
* block. The flop's clock is held low, which leaves its master as open as when a decision arrives.
Xdecision decision decision_b vss cmp_out vdd vdd vss sg13g2_dfrbp_1
XCroute cmp_out vss cparasitic c=20f

* A looser reltol and trtol than the other benches take 45 % fewer iterations a sample and
* move the held figures by under 5 uV. With an itl4 of 10 or 50, samples at ff, -40 C and 1.32 V
* stopped on a time step too small after cmp_en fell.
.options method=gear reltol=3e-4 trtol=30 itl4=200 rshunt=1e12
.control
{chr(10).join(lines)}
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(deck)


# Log

@dataclass(frozen=True)
class Log:
    points: list
    windows: dict
    cycles: list


def number_fields(fields, number, line):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"log line {number}: not a number: {line.strip()}")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"log line {number}: values that are not finite")
    return values


def parse_point(fields, number, line, index):
    if len(fields) != OPERATING_FIELDS:
        raise BenchError(f"log line {number}: {len(fields)} fields, expected {OPERATING_FIELDS}")
    planned = operating_points()
    if index >= len(planned):
        raise BenchError(f"log line {number}: more operating points than the {len(planned)} planned")
    label, code, short, source = planned[index]
    logged_index, logged_code, logged_short, logged_source, output = number_fields(fields[2:], number, line)
    if (fields[1], logged_index, logged_code, logged_short) != (label, index, code, short) \
            or abs(logged_source - source) > 1e-9:
        raise BenchError(f"log line {number}: operating point {line.strip()} is not the planned "
                         f"{label} {index} at code {code}, short {short}, source {source:g}")
    return OperatingPoint(label, index, code, short, source, output)


def parse_cycle(fields, number, line, index):
    if len(fields) != CYCLE_FIELDS:
        raise BenchError(f"log line {number}: {len(fields)} fields, expected {CYCLE_FIELDS}")
    label = fields[1]
    if label not in LABELS:
        raise BenchError(f"log line {number}: unknown cycle label {label}")
    logged_index, time, code, source, short, enable, swap, held, decision = number_fields(fields[2:], number, line)
    if logged_index != index:
        raise BenchError(f"log line {number}: cycle {logged_index:g} follows cycle {index - 1}")
    expected = FIRST_EDGE + PERIOD * (index + 1)
    if abs(time - expected) > 1e-12:
        raise BenchError(f"log line {number}: cycle {index} ends at {time:.4g} s, not at {expected:.4g} s")
    flags = [short, enable, swap, decision]
    if code != int(code) or not 0 <= code < 1 << SEARCH_BITS or any(flag not in (0, 1) for flag in flags):
        raise BenchError(f"log line {number}: garbled code or logic level: {line.strip()}")
    return Cycle(label, index, time, int(code), source, int(short), int(enable), int(swap), held, int(decision))


def parse_points(text):
    """Operating points of the sweep run's log, checked against the plan."""
    check_failures(text, "ngspice, sweep run")
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("trim_op"):
            points.append(parse_point(line.split(), number, line, len(points)))
    if len(points) != len(operating_points()):
        raise BenchError(f"{len(points)} operating points in the sweep log, {len(operating_points())} planned")
    return points


def dac_figures(points):
    """Bit weights, LSB and shorted gain of the sweep, as the chain's fine windows take them."""
    weights_mv = bit_weights(points)
    return DacFigures(tuple(weight * 1e-3 for weight in weights_mv), trim.lsb_mv(weights_mv) * 1e-3,
                      source_gain(points, "shorted", SHORTED_SOURCE))


def parse_log(text, cycles):
    """Operating points, fine window and cycle rows of the ngspice log, checked against the plan."""
    check_failures(text)
    points, windows, rows = [], {}, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if line.startswith("trim_op"):
            points.append(parse_point(fields, number, line, len(points)))
        elif line.startswith("trim_window"):
            if len(fields) != 4 or fields[1] not in ("straight", "crossed") or fields[1] in windows:
                raise BenchError(f"log line {number}: garbled fine window: {line.strip()}")
            windows[fields[1]] = tuple(number_fields(fields[2:], number, line))
        elif line.startswith("trim_cycle"):
            rows.append(parse_cycle(fields, number, line, len(rows)))
    if len(points) != len(operating_points()):
        raise BenchError(f"{len(points)} operating points in the log, {len(operating_points())} planned")
    if len(windows) != 2:
        raise BenchError(f"{len(windows)} fine windows in the log, expected 2")
    if len(rows) != cycles:
        raise BenchError(f"{len(rows)} cycles in the log, {cycles} planned")
    return Log(points, windows, rows)


# Figures

def rows_of(rows, label):
    chosen = [row for row in rows if row.label == label]
    if not chosen:
        raise BenchError(f"no {label} cycle in the log")
    return chosen


def outputs_of(points, label):
    return [point.output * 1e3 for point in points if point.label == label]


def bit_weights(points):
    """Change of the buffer output when each bit of code 32 is flipped, in mV, negative when set."""
    mid = outputs_of(points, "mid")[0]
    flipped = outputs_of(points, "weight")
    weights = []
    for bit, output in enumerate(flipped):
        change = output - mid
        weights.append(-change if (MID_CODE >> bit) & 1 else change)
    return weights


def source_gain(points, label, source):
    """Buffer output per volt of differential source, from a label's operating point against code 32.

    With a quiet source the short changes nothing, so both gains step from the same point.
    """
    mid = outputs_of(points, "mid")[0]
    stepped = outputs_of(points, label)
    if len(stepped) != 1:
        raise BenchError(f"{len(stepped)} {label} operating points, expected 1")
    gain = (stepped[0] - mid) * 1e-3 / source
    if gain <= 0:
        raise BenchError(f"the buffer output does not follow the {label} source (gain {gain:.4g})")
    return gain


def fine_window(result, weights_mv, gain):
    """Source window of the fine search at a search result, in V, as the deck sizes it."""
    lsb_mv = trim.lsb_mv(weights_mv)
    drop_mv = lsb_mv
    if result < (1 << SEARCH_BITS) - 1:
        drop_mv = max(lsb_mv, trim.held_output(result, 0.0, weights_mv) - trim.held_output(result + 1, 0.0, weights_mv))
    below, above = FINE_MARGIN_LSB
    return -(drop_mv + below * lsb_mv) * 1e-3 / gain, above * lsb_mv * 1e-3 / gain


def chain_search(rows, crossed):
    """The search that the chain ran, replayed from its decisions and checked code by code."""
    prefix = "crossed" if crossed else "straight"
    steps = rows_of(rows, f"{prefix}_search")
    if len(steps) != SEARCH_BITS:
        raise BenchError(f"{len(steps)} {prefix} search cycles, expected {SEARCH_BITS}")
    remaining = iter(steps)

    def keep_at(code):
        row = next(remaining)
        if row.code != code or row.swap != int(crossed) or not row.enable or not row.short:
            raise BenchError(f"cycle {row.index} ran code {row.code}, the search expected {code}")
        return trim.keeps(row.cmp_out, crossed)

    return trim.successive_approximation(keep_at)


def trip_point(rows, crossed, offset_mv, weights_mv, gain, window):
    """Normal-mode held output at which the clocked chain flips, in mV.

    Returns the trip point and whether it lies beyond the fine window at a rail code, where it
    stands as the bound that the window gives.
    """
    prefix = "crossed" if crossed else "straight"
    result = chain_search(rows, crossed)
    planned = fine_window(result, weights_mv, gain)
    if any(abs(used - expected) > 1e-3 * (planned[1] - planned[0]) for used, expected in zip(window, planned)):
        raise BenchError(f"the {prefix} fine window {window} is not the planned {planned}")
    fine = rows_of(rows, f"{prefix}_fine")
    if len(fine) != FINE_STEPS or any(row.code != result for row in fine):
        raise BenchError(f"the {prefix} fine search did not run {FINE_STEPS} cycles at code {result}")
    kept = [row.source for row in fine if trim.keeps(row.cmp_out, crossed)]
    dropped = [row.source for row in fine if not trim.keeps(row.cmp_out, crossed)]
    if kept and dropped and max(dropped) >= min(kept):
        raise BenchError(f"the {prefix} decisions do not follow the source step")
    lower = max(dropped, default=window[0])
    upper = min(kept, default=window[1])
    # Away from the rails this means the chain's search ended on a wrong decision, or the DAC is
    # not monotonic there. The window end then stands for the trip point, and the trim search
    # that follows shows what such a calibration leaves.
    bounded = not kept or not dropped
    held_mv = trim.held_output(result, offset_mv, weights_mv)
    return held_mv + gain * (lower + upper) / 2 * 1e3, bounded, result


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def figures(log):
    rows = log.cycles
    offset = rows_of(rows, "offset")[-1]
    if (offset.code, offset.short, offset.enable, offset.swap) != (MID_CODE, 0, 0, 0):
        raise BenchError(f"the offset cycle ran code {offset.code} with short {offset.short}, "
                         f"enable {offset.enable} and swap {offset.swap}")
    offset_mv = offset.held * 1e3
    report("offset_mv", offset_mv)
    weights_mv = bit_weights(log.points)
    for bit, weight in enumerate(weights_mv):
        report(f"weight{bit}_mv", weight)
    lsb_mv = trim.lsb_mv(weights_mv)
    report("lsb_mv", lsb_mv)
    report("half_range_mv", lsb_mv * ((1 << SEARCH_BITS) - 1) / 2)
    report("carry_dnl_lsb", trim.carry_dnl(weights_mv))
    gain = source_gain(log.points, "shorted", SHORTED_SOURCE)
    report("shorted_gain", gain)
    buffer_gain = source_gain(log.points, "open", OPEN_SOURCE)
    report("buffer_gain", buffer_gain)

    trips = []
    chain_results = []
    for crossed, name in ((False, "straight"), (True, "crossed")):
        trip_mv, bounded, result = trip_point(rows, crossed, offset_mv, weights_mv, gain, log.windows[name])
        if bounded:
            print(f"the {name} trip point lies beyond the fine window at code {result}, "
                  f"so the window end stands for it", flush=True)
        report(f"chain_search_{'b' if crossed else 'a'}", result)
        report(f"trip_{name}_mv", trip_mv)
        trips.append(trip_mv)
        chain_results.append(result)

    # Offsets that each search trims, and the comparator's own, which the chopping cancels
    report("comparator_offset_mv", (trips[0] - trips[1]) / 2)
    report("offset_a_mv", offset_mv - trips[0])
    report("offset_b_mv", offset_mv - trips[1])
    injected_mv = INJECTED_OFFSET_MV * buffer_gain
    report("range_margin_mv", trim.range_margin(offset_mv, weights_mv, trips, injected_mv))

    check = rows_of(rows, "check")[-1]
    report("chain_code", check.code)
    report("chain_residual_mv", check.held * 1e3)

    result = trim.trim(offset_mv, weights_mv, *trips)

    # Note a model search that ends elsewhere than the chain, which points to a comparator with memory
    for name, model_code, chain_code in (("A", result.search_a, chain_results[0]),
                                         ("B", result.search_b, chain_results[1])):
        if model_code != chain_code:
            print(f"search {name} of the model ends at {model_code}, the chain's at {chain_code}", flush=True)
    report("search_a", result.search_a)
    report("search_b", result.search_b)
    report("code", result.code)
    report("residual_mv", result.residual_mv)
    report("within", result.within)


def run_sample(folder, header, netlist, kit, parameters):
    """Both runs of one sample, and the text of their logs in order."""
    texts = []
    sweep = os.path.join(folder, "trim_sweep.sp")
    write_deck(sweep, header, netlist, kit, parameters, sweep_script(parameters["cm"]))
    print(f"running the operating point sweep in {sweep}", flush=True)
    run_ngspice(folder, sweep, os.path.join(folder, "trim_sweep.log"))
    with open(os.path.join(folder, "trim_sweep.log")) as handle:
        texts.append(handle.read())
    dac = dac_figures(parse_points(texts[0]))

    chain = os.path.join(folder, "trim_yield.sp")
    lines, cycles = control_script(parameters["cm"], dac)
    write_deck(chain, header, netlist, kit, parameters, lines)
    print(f"running {cycles} clock cycles in {chain}", flush=True)
    run_ngspice(folder, chain, os.path.join(folder, "trim_yield.log"))
    with open(os.path.join(folder, "trim_yield.log")) as handle:
        texts.append(handle.read())
    return "".join(texts), cycles


def main():
    try:
        parameters = deck_parameters()
        folder, header, netlist, kit = prepare_run()
        text, cycles = run_sample(folder, header, netlist, kit, parameters)
        figures(parse_log(text, cycles))
    except (BenchError, ValueError, OSError) as error:
        print(f"trim_yield.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
