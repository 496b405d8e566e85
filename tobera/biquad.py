import math
from dataclasses import dataclass

import numpy as np

from tobera.wrdata import read_columns

MINIMUM_POINTS = 5
ITERATIONS = 50
TOLERANCE = 1e-12


@dataclass(frozen=True)
class BiquadFit:
    fo: float                       # Hz
    q: float
    gain: float                     # K, the DC gain
    residual: float                 # rms of |ln(H data / H fit)|, nepers and radians
    iterations: int
    delay: float = 0.0              # s, fitted only on request

    def extra_phase(self, frequency):
        """Phase of the fitted delay at a frequency, in degrees (negative is a lag)."""
        return -360.0 * frequency * self.delay


def read_ac(path):
    """Frequency and complex response from a wrdata file of one .ac vector."""
    data = read_columns(path, 3)
    frequency = data[:, 0]
    response = data[:, 1] + 1j * data[:, 2]
    _check(frequency, response)
    return frequency, response


def lowpass(frequency, fo, q, gain):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    wo = 2 * math.pi * fo
    return gain * wo**2 / (s**2 + s * wo / q + wo**2)


def _check(frequency, response):
    if frequency.shape != response.shape or frequency.ndim != 1:
        raise ValueError("frequency and response differ in shape")
    if len(frequency) < MINIMUM_POINTS:
        raise ValueError(f"{len(frequency)} points, at least {MINIMUM_POINTS} needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("non-finite point")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not positive and increasing")
    if np.any(response == 0):
        raise ValueError("zero response")


# FIT
def _levy(s, response):
    # Solve H (s^2 + a1 s + a0) = b0, linear in (b0, a1, a0).
    design = np.column_stack([np.ones_like(s), -s * response, -response])
    target = s**2 * response
    solution, *_ = np.linalg.lstsq(np.vstack([design.real, design.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    b0, a1, a0 = solution
    if a0 <= 0 or a1 <= 0 or b0 <= 0:
        raise ValueError("data do not look like a second-order low-pass with positive gain")
    wo = math.sqrt(a0)
    return np.log([wo, wo / a1, b0 / a0])


def _log_model(s, parameters):
    wo, q, gain = np.exp(parameters[:3])
    delay = parameters[3] if len(parameters) > 3 else 0.0
    denominator = s**2 + s * wo / q + wo**2
    log_response = np.log(gain * wo**2 / denominator) - s * delay
    columns = [2 - (s * wo / q + 2 * wo**2) / denominator, (s * wo / q) / denominator, np.ones_like(s)]
    if len(parameters) > 3:
        columns.append(-s)
    return log_response, np.column_stack(columns)


def fit_lowpass(frequency, response, extra_delay=False):
    """Fit K wo^2/(s^2 + s wo/Q + wo^2) on log magnitude and phase together.

    With extra_delay, a delay term exp(-s tau) is fitted as well, which takes up
    the extra phase of distant poles so that it does not pull fo and Q.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    _check(frequency, response)

    # Normalise to the geometric mean frequency to keep the Levy system conditioned.
    scale = math.exp(np.mean(np.log(frequency)))
    s = 1j * frequency / scale
    parameters = _levy(s, response)
    if extra_delay:
        parameters = np.append(parameters, 0.0)

    # Gauss-Newton on the complex log error, whose real part is the magnitude
    # error in nepers and whose imaginary part is the phase error in radians.
    for iteration in range(1, ITERATIONS + 1):
        log_response, jacobian = _log_model(s, parameters)
        error = np.log(response) - log_response
        error = error.real + 1j * np.angle(np.exp(1j * error.imag))
        step, *_ = np.linalg.lstsq(np.vstack([jacobian.real, jacobian.imag]),
                                   np.concatenate([error.real, error.imag]), rcond=None)
        parameters = parameters + step
        if np.max(np.abs(step)) < TOLERANCE:
            break
    else:
        raise RuntimeError(f"biquad fit did not converge in {ITERATIONS} iterations")

    log_response, _ = _log_model(s, parameters)
    error = np.log(response / np.exp(log_response))
    wo, q, gain = np.exp(parameters[:3])
    delay = parameters[3] / (2 * math.pi * scale) if extra_delay else 0.0
    return BiquadFit(fo=wo * scale, q=q, gain=gain, residual=float(np.sqrt(np.mean(np.abs(error)**2))),
                     iterations=iteration, delay=delay)


# PHASE CROSSING
def phase_crossing(frequency, response, degrees=-90.0):
    """First frequency where the unwrapped phase falls through the given value."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    _check(frequency, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = phase <= degrees
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if not index.size:
        raise ValueError(f"phase does not cross {degrees} degrees")
    k = index[0]
    fraction = (phase[k] - degrees) / (phase[k] - phase[k + 1])
    return float(np.exp(np.log(frequency[k]) + fraction * np.log(frequency[k + 1] / frequency[k])))
