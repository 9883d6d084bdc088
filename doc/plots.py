# Phenda datasheet plots

import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import measure  # noqa: E402
import model_bench  # noqa: E402
from model import phenda, spectrum  # noqa: E402

CORNERS = ["typical", "slow_cold", "slow_hot", "fast_hot"]
PEDESTAL_INPUTS = np.linspace(-0.2, 0.2, 5)
SAMPLES = 40
FIGURE_SIZE = (5.0, 3.0)
DPI = 100


class PlotError(Exception):
    pass


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder")
    return folder


def printed_figures(path):
    """name = value lines of a bench log."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def figure_of(path, name):
    figures = printed_figures(path)
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def spectrum_db(samples):
    samples = np.asarray(samples, dtype=float)
    power = np.maximum(spectrum.power_spectrum(samples), 1e-24)
    return np.arange(power.size) / samples.size * 200.0, 10 * np.log10(power / power.max())


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


# Spectra of the transistors and the model

def plot_spectra(run, output):
    folder = bench_folder(run, "model", "typical")
    held = model_bench.read_held(folder)
    parameters = phenda.read_parameters(os.path.join(folder, "phenda.params"))
    model_held = phenda.held(parameters, held.instants, model_bench.AMPLITUDE, model_bench.FREQUENCY)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for samples, label, marker in ((held.held, "transistors", "o"), (model_held, "model, noise off", "x")):
        frequency, level = spectrum_db(samples)
        axis.plot(frequency, level, marker, ms=3, lw=0, label=label)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("128 held samples of 98.44 MHz, typical, extracted sampler", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, os.path.join(output, "phenda_spectrum_128.png"))

    frequency, level = spectrum_db(model_bench.long_record(parameters))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency, level, lw=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("Model, 4096 samples of 98.49 MHz with noise, typical", fontsize=9)
    save(figure, os.path.join(output, "phenda_spectrum_4096.png"))


# Step response

def plot_step(run, output):
    folder = bench_folder(run, "step", "typical")
    time, columns = measure.read_table(os.path.join(folder, "step.dat"), ["v(outp,outn)"])
    window = (time >= 40e-9) & (time <= 46e-9)
    final = np.interp(50e-9, time, columns["v(outp,outn)"])
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot((time[window] - 41.2e-9) * 1e9, columns["v(outp,outn)"][window], lw=1)
    axis.axhline(final + 1e-3, color="grey", lw=0.6, ls="--")
    axis.axhline(final - 1e-3, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("time after the input step (ns)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title("0.4 V step, typical, extracted sampler", fontsize=9)
    save(figure, os.path.join(output, "phenda_step.png"))


# Pedestal against input

def plot_pedestal(run, output):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        log = os.path.join(bench_folder(run, "pedestal", corner), "post.log")
        values = [figure_of(log, f"pedestal{index}_mv") for index in range(len(PEDESTAL_INPUTS))]
        axis.plot(PEDESTAL_INPUTS, values, marker="o", ms=3, lw=1, label=corner)
    axis.set_xlabel("differential DC input (V)")
    axis.set_ylabel("held - tracked (mV)")
    axis.set_title("Pedestal, extracted sampler", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, os.path.join(output, "phenda_pedestal.png"))


# Trim residuals

def plot_trim(run, output):
    residuals = []
    for sample in range(1, SAMPLES + 1):
        log = os.path.join(bench_folder(run, "trim_yield", f"slow_cold_sample_{sample}"), "command.log")
        residuals.append(figure_of(log, "residual_mv"))
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(range(1, SAMPLES + 1), residuals, "o", ms=3)
    axis.axhline(2.0, color="grey", lw=0.6, ls="--")
    axis.axhline(-2.0, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("residual offset (mV)")
    axis.set_title("Residual after trim, 40 samples, slow_cold", fontsize=9)
    save(figure, os.path.join(output, "phenda_trim.png"))


def main(arguments):
    if len(arguments) != 1:
        print("usage: plots.py RUN_FOLDER (the build/signoff/phenda folder of a signoff run)", file=sys.stderr)
        return 2
    run = arguments[0]
    output = os.path.join(ROOT, "doc")
    try:
        for plot in (plot_spectra, plot_step, plot_pedestal, plot_trim):
            plot(run, output)
    except (PlotError, measure.MeasurementError, ValueError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
