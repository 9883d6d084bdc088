# Phenda calibration logic benches

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = "rtl/phenda_cal.sv"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# testbench, top module and the figures that it must print
BENCHES = {
    "logic": ("benches/phenda_cal_tb.sv", "phenda_cal_tb", ["failures", "cases"]),
    "reset": ("benches/phenda_cal_reset_tb.sv", "phenda_cal_reset_tb", ["unknown_outputs"]),
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
COUNT = re.compile(r"^[0-9]+$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    """Read the count figures that a testbench prints, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"unexpected figure line: {line.strip()!r}")
        if name in values:
            raise BenchError(f"figure {name} is printed twice")
        if not COUNT.match(value.strip()):
            raise BenchError(f"figure {name} is not a count: {value.strip()!r}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no figure line for {', '.join(missing)}")
    if "cases" in values and values["cases"] == 0:
        raise BenchError("the testbench ran no cases")
    return values


def run_tool(command, log, echo):
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True)
        except OSError as error:
            raise BenchError(f"{command[0]}: {error}")
        output = []
        for line in process.stdout:
            handle.write(line)
            output.append(line)
            if echo and not FIGURE.match(line.strip()):
                print(line.rstrip(), flush=True)
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"{command[0]} exited with {process.returncode}, see {log}")
    return "".join(output)


def sources(gates):
    if not gates:
        return [RTL]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    models = [os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog", name)
              for name in CELL_MODELS]
    for path in [gates] + models:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise BenchError(f"{path}: no such file")
    return [gates] + models


def run(bench, folder, gates=None):
    testbench, top, names = BENCHES[bench]
    image = os.path.join(folder, f"{bench}.vvp")

    # Compile the RTL or the gate netlist with the testbench
    # The RTL carries no timescale, because Verilator builds it for the co-simulation too. The kit's
    # cell models give many notes on their specify blocks, so those stay in the log.
    run_tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image] + sources(gates) +
             [testbench], os.path.join(folder, f"{bench}_compile.log"), echo=not gates)

    # Simulate and read the figures
    text = run_tool(["vvp", "-n", image], os.path.join(folder, f"{bench}.log"), echo=True)
    values = parse_figures(text, names)
    for name in names:
        print(f"{name} = {values[name]}", flush=True)
    return values


def main(arguments):
    parser = argparse.ArgumentParser(prog="logic.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--gates", help="gate netlist of phenda_cal to simulate in place of the RTL")
    try:
        options = parser.parse_args(arguments)
    except SystemExit as error:
        return error.code or 2
    subfolder = f"{options.bench}_gates" if options.gates else options.bench
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", subfolder)
    try:
        os.makedirs(folder, exist_ok=True)
        run(options.bench, os.path.abspath(folder), options.gates)
    except (BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
