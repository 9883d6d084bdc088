# Coherent spectrum figures

import math

import numpy as np


class MeasurementError(Exception):
    pass


def check_record(samples, signal_bin):
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 8 or not 0 < signal_bin < count // 2:
        raise MeasurementError(f"signal bin {signal_bin} does not fit a record of {count}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds values that are not finite")
    return samples


def power_spectrum(samples):
    """Squared peak amplitude of every bin from 0 to count / 2, rectangular window."""
    spectrum = np.fft.rfft(samples - samples.mean()) / samples.size * 2
    return np.abs(spectrum) ** 2


def spectrum_figures(samples, signal_bin):
    """SFDR in dBc and amplitude of a coherent record, rectangular window."""
    samples = check_record(samples, signal_bin)
    power = power_spectrum(samples)
    fundamental = power[signal_bin]
    spurs = np.delete(power[1:], signal_bin - 1)
    if fundamental <= 0:
        raise MeasurementError("no signal in the record")
    largest = max(spurs.max(), fundamental * 1e-15)
    return 10 * math.log10(fundamental / largest), math.sqrt(fundamental)


def harmonic_bin(signal_bin, order, count):
    """Bin that a harmonic folds onto in a record of count samples."""
    folded = (signal_bin * order) % count
    return min(folded, count - folded)


def harmonic_dbc(samples, signal_bin, order):
    """Level of one harmonic against the fundamental, in dBc."""
    samples = check_record(samples, signal_bin)
    target = harmonic_bin(signal_bin, order, samples.size)
    if target in (0, signal_bin):
        raise MeasurementError(f"harmonic {order} of bin {signal_bin} folds onto bin {target}")
    power = power_spectrum(samples)
    if power[signal_bin] <= 0:
        raise MeasurementError("no signal in the record")
    return 10 * math.log10(max(power[target], power[signal_bin] * 1e-15) / power[signal_bin])


def integrated_noise(frequency, density):
    """Rms of a noise density in V/sqrt(Hz) over its frequency record, trapezoids in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("the noise record needs matching frequencies and densities, two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise record holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the noise record's frequencies must rise from above 0 Hz")
    if np.any(density < 0):
        raise MeasurementError("the noise record holds a negative density")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
