# Phenda track-and-hold model

import math
from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
FIT_ITERATIONS = 20
APERTURE_TOLERANCE = 1e-18  # s


@dataclass(frozen=True)
class Parameters:
    gain: float  # G
    a3: float  # 1/V^2
    pole_hz: float  # f_p
    p0: float  # V
    p1: float
    p3: float  # 1/V^2
    aperture: float  # s, t_a
    v_res: float  # V
    buffer_noise: float  # V rms, differential, track noise in excess of kT/C
    temperature: float  # K
    hold_capacitance: float  # F, a side, differential mode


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
    if parameters.buffer_noise < 0:
        raise ValueError(f"buffer_noise must not be negative, not {parameters.buffer_noise}")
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

def pedestal(parameters, v):
    """p(v) = p0 + p1 v + p3 v^3."""
    v = np.asarray(v, dtype=float)
    return parameters.p0 + parameters.p1 * v + parameters.p3 * v ** 3


def sampled_noise(temperature, hold_capacitance):
    """2kT/C, the power of the kT/C noise of both hold capacitors."""
    return 2 * BOLTZMANN * temperature / hold_capacitance


def excess_noise(integrated, temperature, hold_capacitance):
    """Buffer noise from a track-mode integral that already holds the kT/C of the hold capacitors."""
    power = integrated ** 2 - sampled_noise(temperature, hold_capacitance)
    if power < 0:
        raise ValueError(f"the track noise of {integrated * 1e6:.4g} uVrms lies below the kT/C noise of "
                         f"{math.sqrt(sampled_noise(temperature, hold_capacitance)) * 1e6:.4g} uVrms")
    return math.sqrt(power)


def noise_rms(parameters):
    """n_k, the kT/C noise of both hold capacitors plus the buffer noise."""
    return math.sqrt(sampled_noise(parameters.temperature, parameters.hold_capacitance)
                     + parameters.buffer_noise ** 2)


def held(parameters, instants, amplitude, frequency, phase=0.0, generator=None):
    """Held samples v(t_k + t_a) + p(v) + V_res + n_k; no noise without a generator."""
    v = tracked(parameters, np.asarray(instants, dtype=float) + parameters.aperture, amplitude, frequency, phase)
    samples = v + pedestal(parameters, v) + parameters.v_res
    if generator is not None:
        samples = samples + generator.normal(0.0, noise_rms(parameters), samples.shape)
    return samples


def fit_pedestal(level, slope, pedestal_samples):
    """p0, p1, p3 and t_a from held minus tracked values of DC levels and ramps, and the rms residual.

    A record holds the tracked value v_k and slope s_k at t_k. On a level or a ramp
    v(t_k + t_a) = v_k + t_a s_k, so held minus tracked is t_a s_k + p(v_k + t_a s_k). The held
    level depends on t_a, so the linear fit is repeated on the levels of the last t_a until
    t_a stands still.
    """
    columns = [np.asarray(values, dtype=float) for values in (level, slope, pedestal_samples)]
    level, slope, pedestal_samples = columns
    if level.ndim != 1 or any(values.shape != level.shape for values in columns) or level.size < 5:
        raise ValueError("the pedestal fit needs matching tracked, slope and held values at five records or more")
    if not all(np.all(np.isfinite(values)) for values in columns):
        raise ValueError("the pedestal fit got values that are not finite")

    aperture = 0.0
    for _ in range(FIT_ITERATIONS):
        v = level + aperture * slope
        basis = np.stack([np.ones_like(v), v, v ** 3, slope], axis=1)
        scale = np.abs(basis).max(axis=0)
        if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale) < 4:
            raise ValueError("the records do not span enough levels and slopes for the pedestal fit")
        coefficients, _, _, _ = np.linalg.lstsq(basis / scale, pedestal_samples, rcond=None)
        coefficients = coefficients / scale
        change = abs(coefficients[3] - aperture)
        aperture = float(coefficients[3])
        if change < APERTURE_TOLERANCE:
            residual = pedestal_samples - basis @ coefficients
            p0, p1, p3 = (float(value) for value in coefficients[:3])
            return p0, p1, p3, aperture, float(np.sqrt(np.mean(residual ** 2)))
    raise ValueError(f"the pedestal fit did not settle within {FIT_ITERATIONS} passes")
