# Phenda trim yield

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import trim  # noqa: E402

PERIOD = 5e-9
FIRST_EDGE = 1e-9  # first rising clock edge, the start of a track phase
TIME_STEP = "50p"
COMMON_MODE = 0.90
GAIN_SOURCE = 0.128  # differential source step for the gain of the shorted input
FINE_RANGE = 0.128  # half range of the source search around a search result
FINE_STEPS = 7
NORMAL_WARM_CYCLES = 2
STRAIGHT_WARM_CYCLES = 3  # phenda_cal decides on the fourth cycle of code 32 after reset
CROSSED_WARM_CYCLES = 4  # and on the fifth after swap rises
SEARCH_BITS = trim.BITS
MID_CODE = trim.MID_CODE
TIMEOUT_SECONDS = 900
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ROW_FIELDS = 11
LABELS = ["warm", "offset", "weight", "gain", "straight_warm", "straight_search", "straight_fine",
          "crossed_warm", "crossed_search", "crossed_fine", "check"]


class BenchError(Exception):
    pass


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


# Deck

def kit_folder(header):
    """Kit root, from the first model library that the header loads."""
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/ngspice/models/", header, re.MULTILINE)
    if not match:
        raise BenchError("the header loads no model library of the kit")
    return match.group(1)


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for model in OSDI_MODELS:
        path = os.path.join(kit, "libs.tech", "ngspice", "osdi", model)
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


class Script:
    """The control lines that step the circuit one clock cycle at a time."""

    def __init__(self):
        self.lines = []
        self.cycles = 0

    def add(self, *lines):
        self.lines.extend(lines)

    def run_cycle(self, label):
        # Apply this cycle's inputs at its rising edge, run to the next edge, then read the
        # held output and the decision that the logic would latch there.
        for bit in range(SEARCH_BITS):
            self.add(f"let level = vhigh * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))",
                     f"alter vcode{bit} dc = $&level")
        for name in ("short", "enable", "swap"):
            self.add(f"let level = vhigh * {name}", f"alter v{name} dc = $&level")
        self.add(f"let level = {COMMON_MODE} + source / 2", "alter vsp dc = $&level",
                 f"let level = {COMMON_MODE} - source / 2", "alter vsn dc = $&level")
        self.add(f"tran {TIME_STEP} $&stop_time" if self.cycles == 0 else "resume")
        self.add("let last = length(time) - 1",
                 "let now = time[last]",
                 "let held = v(outp)[last] - v(outn)[last]",
                 "let decision = v(cmp_out)[last] gt vhigh / 2",
                 f'echo "trim_cycle {label} {self.cycles} $&now $&code $&source $&short $&enable '
                 f'$&swap $&held $&decision"')
        self.cycles += 1

    def set(self, **values):
        for name, value in values.items():
            self.add(f"let {name} = {value}")

    def search(self, crossed, result):
        # SAR from the MSB as in phenda_cal; search B keeps a bit on a low decision
        # phenda_cal reads each trial on its first evaluation and holds the code for a second one,
        # which repeats the same residue, so one cycle a trial leaves the comparator as the logic does.
        prefix = "crossed" if crossed else "straight"
        self.set(code=MID_CODE, source=0, swap=int(crossed))
        for _ in range(CROSSED_WARM_CYCLES if crossed else STRAIGHT_WARM_CYCLES):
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
        self.set(lower=-FINE_RANGE, upper=FINE_RANGE)
        for _ in range(FINE_STEPS):
            self.add("let source = (lower + upper) / 2")
            self.run_cycle(f"{prefix}_fine")
            self.add("let keep = 1 - decision" if crossed else "let keep = decision",
                     "if keep eq 1", "let upper = source", "else", "let lower = source", "end")


def control_script():
    script = Script()

    # normal mode, code 32, then each bit's code
    script.set(code=MID_CODE, source=0, short=0, enable=0, swap=0)
    for _ in range(NORMAL_WARM_CYCLES):
        script.run_cycle("warm")
    script.run_cycle("offset")
    for code in weight_codes():
        script.set(code=code)
        script.run_cycle("weight")

    # shorted input, gain from the source
    script.set(code=MID_CODE, short=1)
    for source in (0, GAIN_SOURCE, -GAIN_SOURCE):
        script.set(source=source)
        script.run_cycle("gain")

    # clocked chain, straight then crossed
    script.set(enable=1)
    script.search(crossed=False, result="search_a")
    script.search(crossed=True, result="search_b")

    # normal mode at the rounded mean of the chain's own searches
    script.set(code="floor((search_a + search_b + 1) / 2)", source=0, short=0, enable=0, swap=0)
    for _ in range(NORMAL_WARM_CYCLES):
        script.run_cycle("check")

    stop_times = [FIRST_EDGE + PERIOD * (cycle + 1) for cycle in range(script.cycles)]
    head = ["set num_threads=1",
            "save v(outp) v(outn) v(cmp_out)",
            "let vhigh = @vsupply[dc]",
            f"let stop_time = {stop_times[-1] + PERIOD / 10:.6g}"]
    head += [f"stop when time = {time:.6g}" for time in stop_times]
    return head + script.lines, script.cycles


def weight_codes():
    """Codes that differ from 32 in one bit: 0 for the MSB, 32 + 2^k below it."""
    return [MID_CODE ^ (1 << bit) for bit in range(SEARCH_BITS)]


def logic_input(node, source):
    # Step each level through 1 kohm and 25 fF, close to the 50 ps edges of the co-simulation bridges
    return f"{source} {node}_level 0 dc 0\nR{node} {node}_level {node} 1k\nC{node} {node} 0 25f"


def write_deck(path, header_path, netlist_path, kit):
    lines, cycles = control_script()
    standard_cells = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(standard_cells):
        raise BenchError(f"{standard_cells}: no such file")
    deck = f"""* Phenda trim yield sample
.include {header_path}
.include {standard_cells}
.include {netlist_path}
.include {os.path.join(ROOT, "ip", "phenda_top.spice")}
.param cm={COMMON_MODE}

* supply and bias
Vsupply vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias dc 100u

* quiet source, stepped only in the gain and fine cycles
Vsp srcp 0 dc {{cm}}
Vsn srcn 0 dc {{cm}}
Rsp srcp inp 50
Rsn srcn inn 50

* 200 MHz clock, high is track
Vclk clk 0 pulse(0 {{vdd}} 0.985n 30p 30p 2.47n 5n)

* logic inputs, set at each rising edge by the control lines
{chr(10).join(logic_input(f"code{bit}", f"vcode{bit}") for bit in range(SEARCH_BITS))}
{logic_input("short_en", "vshort")}
{logic_input("cmp_en", "venable")}
{logic_input("swap", "vswap")}

Xdut inp inn outp outn clk ibias code0 code1 code2 code3 code4 code5 swap short_en cmp_en cmp_out vdd vss phenda_top

* next stage and the flop on cmp_out
XCnextp outp vss cap_cmim w=5.72u l=5.72u
XCnextn outn vss cap_cmim w=5.72u l=5.72u
Cout cmp_out 0 2f

.options method=gear reltol=1e-4 rshunt=1e12
.control
{chr(10).join(lines)}
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(deck)
    return cycles


def run_ngspice(folder, deck, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {TIMEOUT_SECONDS} s")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")


# Log

# ngspice reports the first pause of these runs as "Too many iterations without convergence" while
# the transient goes on, so that line is not a failure. Every cycle's end time is checked instead.
FAILURE_PATTERNS = [r"\berror\b", r"timestep too small", r"\bfailed\b", r"singular matrix",
                    r"no such vector", r"can't find", r"aborted"]


def check_failures(text, name="ngspice"):
    for line in text.splitlines():
        if any(re.search(pattern, line, re.IGNORECASE) for pattern in FAILURE_PATTERNS):
            raise BenchError(f"{name}: {line.strip()}")


def parse_log(text, cycles):
    """Cycle rows of the ngspice log, checked against the planned count and clock."""
    check_failures(text)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("trim_cycle"):
            continue
        fields = line.split()
        if len(fields) != ROW_FIELDS:
            raise BenchError(f"log line {number}: {len(fields)} fields, expected {ROW_FIELDS}")
        label = fields[1]
        if label not in LABELS:
            raise BenchError(f"log line {number}: unknown cycle label {label}")
        try:
            index = int(fields[2])
            time, code, source, short, enable, swap, held, decision = map(float, fields[3:])
        except ValueError:
            raise BenchError(f"log line {number}: not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in (time, code, source, held)):
            raise BenchError(f"log line {number}: values that are not finite")
        if index != len(rows):
            raise BenchError(f"log line {number}: cycle {index} follows cycle {len(rows) - 1}")
        expected = FIRST_EDGE + PERIOD * (index + 1)
        if abs(time - expected) > 1e-12:
            raise BenchError(f"log line {number}: cycle {index} ends at {time:.4g} s, not at {expected:.4g} s")
        flags = [short, enable, swap, decision]
        if code != int(code) or not 0 <= code < 1 << SEARCH_BITS or any(flag not in (0, 1) for flag in flags):
            raise BenchError(f"log line {number}: garbled code or logic level: {line.strip()}")
        rows.append(Cycle(label, index, time, int(code), source, int(short), int(enable), int(swap),
                          held, int(decision)))
    if len(rows) != cycles:
        raise BenchError(f"{len(rows)} cycles in the log, {cycles} planned")
    return rows


# Figures

def rows_of(rows, label):
    chosen = [row for row in rows if row.label == label]
    if not chosen:
        raise BenchError(f"no {label} cycle in the log")
    return chosen


def normal_mode(rows):
    """Offset at code 32 and the weight of each bit, in mV."""
    offset_mv = rows_of(rows, "offset")[-1].held * 1e3
    weights = rows_of(rows, "weight")
    codes = [row.code for row in weights]
    if codes != weight_codes():
        raise BenchError(f"weight cycles ran codes {codes}, not {weight_codes()}")
    weights_mv = []
    for bit, row in enumerate(weights):
        change = row.held * 1e3 - offset_mv
        weights_mv.append(-change if (MID_CODE >> bit) & 1 else change)
    return offset_mv, weights_mv


def shorted_gain(rows):
    """Held output per volt of differential source with the input short on."""
    held = {row.source: row.held for row in rows_of(rows, "gain")}
    if GAIN_SOURCE not in held or -GAIN_SOURCE not in held:
        raise BenchError("the gain cycles lack a source step")
    gain = (held[GAIN_SOURCE] - held[-GAIN_SOURCE]) / (2 * GAIN_SOURCE)
    if gain <= 0:
        raise BenchError(f"the held output does not follow the shorted source (gain {gain:.4g})")
    return gain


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


def trip_point(rows, crossed, offset_mv, weights_mv, gain):
    """Normal-mode held output at which the clocked chain flips, in mV.

    Returns the trip point and whether it lies beyond the fine range at a rail code, where it
    stands as the bound that the range gives.
    """
    prefix = "crossed" if crossed else "straight"
    result = chain_search(rows, crossed)
    fine = rows_of(rows, f"{prefix}_fine")
    if len(fine) != FINE_STEPS or any(row.code != result for row in fine):
        raise BenchError(f"the {prefix} fine search did not run {FINE_STEPS} cycles at code {result}")
    kept = [row.source for row in fine if trim.keeps(row.cmp_out, crossed)]
    dropped = [row.source for row in fine if not trim.keeps(row.cmp_out, crossed)]
    if kept and dropped and max(dropped) >= min(kept):
        raise BenchError(f"the {prefix} decisions do not follow the source step")
    lower = max(dropped, default=-FINE_RANGE)
    upper = min(kept, default=FINE_RANGE)
    bounded = not kept or not dropped
    if bounded and result not in (0, (1 << SEARCH_BITS) - 1):
        raise BenchError(f"the {prefix} trip point lies beyond the fine range at code {result}")
    held_mv = trim.held_output(result, offset_mv, weights_mv)
    return held_mv + gain * (lower + upper) / 2 * 1e3, bounded, result


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def figures(rows):
    offset_mv, weights_mv = normal_mode(rows)
    report("offset_mv", offset_mv)
    for bit, weight in enumerate(weights_mv):
        report(f"weight{bit}_mv", weight)
    gain = shorted_gain(rows)
    report("shorted_gain", gain)

    trips = []
    chain_results = []
    for crossed, name in ((False, "straight"), (True, "crossed")):
        trip_mv, bounded, result = trip_point(rows, crossed, offset_mv, weights_mv, gain)
        if bounded:
            print(f"the {name} trip point lies beyond the fine range at code {result}, "
                  f"so the range end stands for it", flush=True)
        report(f"chain_search_{'b' if crossed else 'a'}", result)
        report(f"trip_{name}_mv", trip_mv)
        trips.append(trip_mv)
        chain_results.append(result)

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


def prepare_run():
    """Run folder, header, netlist and kit from signoff, with the run's .spiceinit written."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")
    with open(header) as handle:
        kit = kit_folder(handle.read())
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(kit))
    return folder, header, netlist, kit


def main():
    try:
        folder, header, netlist, kit = prepare_run()
        deck = os.path.join(folder, "trim_yield.sp")
        log = os.path.join(folder, "trim_yield.log")
        cycles = write_deck(deck, header, netlist, kit)
        print(f"running {cycles} clock cycles in {deck}", flush=True)
        run_ngspice(folder, deck, log)
        with open(log) as handle:
            rows = parse_log(handle.read(), cycles)
        figures(rows)
    except (BenchError, ValueError, OSError) as error:
        print(f"trim_yield.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
