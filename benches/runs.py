# Phenda command bench runs

import os
import re
import subprocess

TIMEOUT_SECONDS = 900
OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Variables that signoff sets for every run. Any other SIGNOFF_ variable is a deck parameter
# from a row's at, a --at or a corner's params.
RUN_VARIABLES = {"CAP", "CORNER", "DIR", "HBT", "HEADER", "NETLIST", "PROCESS", "RES", "SEED",
                 "TEMP", "VDD"}

# Start a transient from a 1 us transient of the powered circuit, not from the DC solver
POWERED_START = "optran 0 0 0 1n 1u 0"

# Deck parameters of the whole-circuit decks, at their nominal values
NOMINAL_PARAMETERS = {"ibias": 100e-6, "cm": 0.90}


class BenchError(Exception):
    pass


def deck_parameters(used=NOMINAL_PARAMETERS, environment=None):
    """Each deck parameter that a bench uses, from signoff's environment or its nominal value.

    A parameter that the bench does not use fails, because signoff labels the run with it
    whether or not the deck followed it.
    """
    environment = os.environ if environment is None else environment
    values = dict(used)
    for variable, text in environment.items():
        if not variable.startswith("SIGNOFF_") or variable[8:] in RUN_VARIABLES:
            continue
        name = variable[8:].lower()
        if name not in values:
            raise BenchError(f"{variable} is set, but this bench has no parameter {name}")
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{variable} is not a number: {text!r}")
    return values


def temperature_kelvin(environment=None):
    environment = os.environ if environment is None else environment
    if "SIGNOFF_TEMP" not in environment:
        raise BenchError("SIGNOFF_TEMP must be set")
    try:
        return float(environment["SIGNOFF_TEMP"]) + 273.15
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}")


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


def standard_cells(kit):
    path = os.path.join(kit, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    return path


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


def run_ngspice(folder, deck, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {TIMEOUT_SECONDS} s")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")


# ngspice reports the first pause of a stepped run as "Too many iterations without convergence"
# while the transient goes on, so that line is not a failure. Each bench checks its record's end.
FAILURE_PATTERNS = [r"\berror\b", r"timestep too small", r"\bfailed\b", r"singular matrix",
                    r"no such vector", r"can't find", r"aborted"]


def check_failures(text, name="ngspice"):
    for line in text.splitlines():
        if any(re.search(pattern, line, re.IGNORECASE) for pattern in FAILURE_PATTERNS):
            raise BenchError(f"{name}: {line.strip()}")
