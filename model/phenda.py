# Phenda track-and-hold model

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Parameters:
    gain: float  # G
    a3: float  # 1/V^2
    pole_hz: float  # f_p
    p0: float  # V
    p1: float
    p3: float  # 1/V^2
    aperture: float  # s, input-slope term
    v_res: float  # V
    noise_density: float  # V/sqrt(Hz), buffer output, differential
    temperature: float  # K
    hold_capacitance: float = 300e-15  # F, a side


NAMES = [field.name for field in fields(Parameters)]


# Parameter file

def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name in NAMES:
            handle.write(f"{name} = {getattr(parameters, name):.9g}\n")


def read_parameters(path):
    """Parameters from name = value lines; blank lines and # comments are skipped."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            name, equals, value = (part.strip() for part in text.partition("="))
            if not equals or not name or not value:
                raise ValueError(f"{path}:{number}: not a name = value line: {line.strip()}")
            if name not in NAMES:
                raise ValueError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} is given twice")
            try:
                number_value = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is not a number: {value}")
            if not math.isfinite(number_value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            values[name] = number_value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing parameters {', '.join(missing)}")
    return check(Parameters(**values))


def check(parameters):
    for name in ("gain", "pole_hz", "temperature", "hold_capacitance"):
        if not getattr(parameters, name) > 0:
            raise ValueError(f"{name} must be positive, not {getattr(parameters, name)}")
    if parameters.noise_density < 0:
        raise ValueError(f"noise_density must not be negative, not {parameters.noise_density}")
    return parameters


# Track

def pole(parameters, frequency):
    """H(f) = 1 / (1 + j f / f_p)."""
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / parameters.pole_hz)


def tones(parameters, amplitude, frequency):
    """Harmonic, amplitude and phase of v(t) = G (u + a3 u^3) through the pole, u = A sin(wt).

    u + a3 u^3 = (A + 3 a3 A^3 / 4) sin(wt) - (a3 A^3 / 4) sin(3 wt), and the pole scales
    and delays each of the two tones.
    """
    first = parameters.gain * (amplitude + 0.75 * parameters.a3 * amplitude ** 3)
    third = -parameters.gain * 0.25 * parameters.a3 * amplitude ** 3
    result = []
    for harmonic, level in ((1, first), (3, third)):
        response = complex(pole(parameters, harmonic * frequency))
        result.append((harmonic, level * abs(response), np.angle(response)))
    return result


def tracked(parameters, time, amplitude, frequency, phase=0.0):
    """v(t) in steady state for u = A sin(2 pi f t + phase)."""
    angle = 2 * math.pi * frequency * np.asarray(time, dtype=float) + phase
    return sum(level * np.sin(harmonic * angle + delay)
               for harmonic, level, delay in tones(parameters, amplitude, frequency))


def tracked_slope(parameters, time, amplitude, frequency, phase=0.0):
    """dv/dt of tracked()."""
    omega = 2 * math.pi * frequency
    angle = omega * np.asarray(time, dtype=float) + phase
    return sum(harmonic * omega * level * np.cos(harmonic * angle + delay)
               for harmonic, level, delay in tones(parameters, amplitude, frequency))


def fit_track(source, first, third, frequency):
    """G, a3 and f_p from complex amplitudes at f (source, output) and 3f (output).

    A tone is Re(X exp(j w t)). The lag of the fundamental gives the pole. With the pole taken
    out, V1 = G U (1 + 3 a3 |U|^2 / 4) and V3 = G a3 U^3 / 4. The third harmonic keeps its
    measured magnitude and the sign of its in-phase part.
    """
    if source == 0 or first == 0:
        raise ValueError("the track record has no fundamental")
    lag = -np.angle(first / source)
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"the output lags the source by {math.degrees(lag):.3g} degrees, "
                         f"which one pole cannot give")
    pole_hz = frequency / math.tan(lag)
    h1 = 1 / (1 + 1j * frequency / pole_hz)
    h3 = 1 / (1 + 3j * frequency / pole_hz)
    v1 = first / h1
    v3 = third / h3
    amplitude = abs(source)
    ratio = v3 / v1 * amplitude ** 2 / source ** 2
    rho = math.copysign(abs(ratio), ratio.real)
    a3 = 4 * rho / (amplitude ** 2 * (1 - 3 * rho))
    gain = abs(v1 / source) / (1 + 0.75 * a3 * amplitude ** 2)
    return gain, a3, pole_hz


# Hold

def pedestal(parameters, v, slope):
    """p(v) = p0 + p1 v + p3 v^3 + t_a dv/dt."""
    v = np.asarray(v, dtype=float)
    return (parameters.p0 + parameters.p1 * v + parameters.p3 * v ** 3
            + parameters.aperture * np.asarray(slope, dtype=float))


def noise_rms(parameters):
    """kT/C of both hold capacitors plus the buffer noise over the pole's noise bandwidth."""
    sampled = 2 * BOLTZMANN * parameters.temperature / parameters.hold_capacitance
    buffer = parameters.noise_density ** 2 * math.pi / 2 * parameters.pole_hz
    return math.sqrt(sampled + buffer)


def held(parameters, instants, amplitude, frequency, phase=0.0, generator=None):
    """Held samples v(t_k) + p(v) + V_res + n_k; no noise without a generator."""
    v = tracked(parameters, instants, amplitude, frequency, phase)
    slope = tracked_slope(parameters, instants, amplitude, frequency, phase)
    samples = v + pedestal(parameters, v, slope) + parameters.v_res
    if generator is not None:
        samples = samples + generator.normal(0.0, noise_rms(parameters), samples.shape)
    return samples


def fit_pedestal(v, slope, pedestal_samples):
    """Least-squares p0, p1, p3 and t_a of held minus tracked samples, and the rms residual."""
    columns = [np.asarray(values, dtype=float) for values in (v, slope, pedestal_samples)]
    v, slope, pedestal_samples = columns
    if v.ndim != 1 or any(values.shape != v.shape for values in columns) or v.size < 5:
        raise ValueError("the pedestal fit needs matching tracked, slope and held values at five inputs or more")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise ValueError("the pedestal fit got values that are not finite")
    basis = np.stack([np.ones_like(v), v, v ** 3, slope], axis=1)
    scale = np.abs(basis).max(axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale) < 4:
        raise ValueError("the tracked values do not span enough levels and slopes for the pedestal fit")
    coefficients, _, _, _ = np.linalg.lstsq(basis / scale, pedestal_samples, rcond=None)
    coefficients = coefficients / scale
    residual = pedestal_samples - basis @ coefficients
    p0, p1, p3, aperture = (float(value) for value in coefficients)
    return p0, p1, p3, aperture, float(np.sqrt(np.mean(residual ** 2)))
