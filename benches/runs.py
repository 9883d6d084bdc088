# Phenda command bench runs

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.spectrum import MeasurementError  # noqa: E402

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
    # Leave the time limit to signoff's minutes, so that a figure never depends on the machine's speed
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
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


# Records

def read_table(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
    if not header or header[0] != scale:
        raise MeasurementError(f"{path}: no {scale} column in the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: missing columns {missing}")
    if len(rows) < 4:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: data[:, header.index(name)] for name in names}


def resample(time, signal, start, stop, step):
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, signal)


def interpolate(time, signal, at):
    """Values of a record at given instants, failing on any instant outside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasurementError(f"instants {at.min():.4g} to {at.max():.4g} s lie outside the record "
                               f"of {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(at, time, signal)


def report(name, value):
    """Print one figure for signoff; a figure that is not a finite number fails."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value}")
    print(f"{name} = {value:.6g}", flush=True)
