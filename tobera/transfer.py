import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobera.density import ideal_density
from tobera.wrdata import read_columns

CODES = (0, 31)
LEVELS = ("low", "mid", "high")     # input common mode 0.3 V, VDD/2, VDD-0.3 V
HEADLINE_LEVEL = "mid"
SAMPLES = 4096                      # one period of the test sine
MIN_POINTS = 41                     # sweep points within the sine's span
MARGIN = 4                          # sweep points kept beyond each peak for the spline
REFERENCE_TOLERANCE = 1e-6          # V


@dataclass(frozen=True)
class Sweep:
    input: np.ndarray               # differential input (V)
    current: np.ndarray             # differential output current (A)
    vrefp: float
    vrefn: float


@dataclass(frozen=True)
class Transfer:
    gain_pct: float                 # fundamental of p(v) against ideal, minus 100%
    hd3_dbc: float


# READING
def read_sweep(path):
    """Sweep written by wrdata as input, current, input, VREFP, input, VREFN."""
    data = read_columns(path, 6)
    voltage = data[:, 0]
    if not (np.array_equal(data[:, 2], voltage) and np.array_equal(data[:, 4], voltage)):
        raise ValueError(f"{path}: input columns differ")
    if len(voltage) < 2 or np.any(np.diff(voltage) <= 0):
        raise ValueError(f"{path}: input is not increasing")
    references = []
    for column in (3, 5):
        level = data[:, column]
        if np.ptp(level) > REFERENCE_TOLERANCE:
            raise ValueError(f"{path}: reference moves by {np.ptp(level)} V over the sweep")
        references.append(float(np.mean(level)))
    return Sweep(input=voltage, current=data[:, 1], vrefp=references[0], vrefn=references[1])


# TWO-STATE TRANSFER
def ones_density(plus, minus):
    """p with p i(v, +ref) + (1 - p) i(v, -ref) = 0 at each input of the sweep."""
    if not np.array_equal(plus.input, minus.input):
        raise ValueError("the two DAC states were swept over different inputs")
    if abs(plus.vrefp - minus.vrefp) > REFERENCE_TOLERANCE or abs(plus.vrefn - minus.vrefn) > REFERENCE_TOLERANCE:
        raise ValueError("the two DAC states were swept with different references")
    return density_of(plus.current, minus.current)


def density_of(plus_current, minus_current):
    """p = i- / (i- - i+) of the two DAC states' currents, NaN where they are equal."""
    plus_current = np.asarray(plus_current, dtype=float)
    minus_current = np.asarray(minus_current, dtype=float)
    step = minus_current - plus_current
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(step != 0, minus_current / step, np.nan)


def spline_curvature(x, y):
    """Second derivatives at the knots x of the natural cubic spline through (x, y), 0 at both ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    count = len(x)
    if count < 2 or len(y) != count or np.any(np.diff(x) <= 0):
        raise ValueError("a spline needs as many values as knots, at least two increasing knots")
    h = np.diff(x)
    matrix = np.zeros((count, count))
    rhs = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1
    for k in range(1, count - 1):
        matrix[k, k - 1] = h[k - 1]
        matrix[k, k] = 2 * (h[k - 1] + h[k])
        matrix[k, k + 1] = h[k]
        rhs[k] = 6 * ((y[k + 1] - y[k]) / h[k] - (y[k] - y[k - 1]) / h[k - 1])
    return np.linalg.solve(matrix, rhs)


def spline_at(x, y, curvature, points):
    """The cubic spline of knots x, values y and curvatures at points, linear beyond the end knots.

    Between knots k and k + 1, with a = (x[k+1] - v) / h and b = (v - x[k]) / h,
    s(v) = a y[k] + b y[k+1] + ((a^3 - a) c[k] + (b^3 - b) c[k+1]) h^2 / 6.
    Beyond an end knot s follows the end segment's tangent at that knot.
    """
    x, y, curvature = (np.asarray(values, dtype=float) for values in (x, y, curvature))
    points = np.asarray(points, dtype=float)
    h = np.diff(x)
    k = np.clip(np.searchsorted(x, points) - 1, 0, len(x) - 2)
    lower = (x[k + 1] - points) / h[k]
    upper = (points - x[k]) / h[k]
    inside = (lower * y[k] + upper * y[k + 1]
              + ((lower**3 - lower) * curvature[k] + (upper**3 - upper) * curvature[k + 1]) * h[k]**2 / 6)
    first = (y[1] - y[0]) / h[0] - h[0] * (2 * curvature[0] + curvature[1]) / 6
    last = (y[-1] - y[-2]) / h[-1] + h[-1] * (curvature[-2] + 2 * curvature[-1]) / 6
    return np.where(points < x[0], y[0] + first * (points - x[0]),
                    np.where(points > x[-1], y[-1] + last * (points - x[-1]), inside))


def natural_spline(x, y):
    """Natural cubic spline through (x, y), returned as a function of new points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3:
        raise ValueError("a spline needs at least three increasing points")
    curvature = spline_curvature(x, y)

    def evaluate(points):
        points = np.asarray(points, dtype=float)
        if points.min() < x[0] or points.max() > x[-1]:
            raise ValueError("spline evaluated outside its points")
        return spline_at(x, y, curvature, points)

    return evaluate


def sine_transfer(voltage, density, vrefp, vrefn):
    """Gain against ideal and HD3 of a -6 dBFS sine (half of VREFP - VREFN, peak) through p(v)."""
    voltage = np.asarray(voltage, dtype=float)
    density = np.asarray(density, dtype=float)
    amplitude = (vrefp - vrefn) / 2
    if amplitude <= 0:
        raise ValueError(f"VREFP - VREFN = {vrefp - vrefn} V is not positive")

    # Sweep points under the sine
    inside = np.nonzero(np.abs(voltage) <= amplitude)[0]
    if len(inside) < MIN_POINTS:
        raise ValueError(f"{len(inside)} sweep points within +/-{amplitude} V, at least {MIN_POINTS} needed")
    first, last = inside[0] - MARGIN, inside[-1] + MARGIN
    if first < 0 or last >= len(voltage):
        raise ValueError(f"the sweep does not reach past +/-{amplitude} V")
    span = slice(first, last + 1)
    if not np.all(np.isfinite(density[span])):
        raise ValueError("the two DAC states give equal currents under the sine")
    if np.any((density[span] < 0) | (density[span] > 1)):
        raise ValueError("ones density outside 0 to 1 under the sine: both DAC states push one way")

    return sampled_transfer(natural_spline(voltage[span], density[span])(sine_samples(vrefp, vrefn)), vrefp, vrefn)


def sine_samples(vrefp, vrefn):
    """The SAMPLES inputs of one period of the -6 dBFS sine, half of VREFP - VREFN peak."""
    amplitude = (vrefp - vrefn) / 2
    if not amplitude > 0:
        raise ValueError(f"VREFP - VREFN = {vrefp - vrefn} V is not positive")
    return amplitude * np.sin(2 * np.pi * np.arange(SAMPLES) / SAMPLES)


def sampled_transfer(density, vrefp, vrefn):
    """Gain against ideal and HD3 of the ones density p at each of sine_samples.

    One coherent period, so no window is needed.
    """
    sine = sine_samples(vrefp, vrefn)
    density = np.asarray(density, dtype=float)
    if len(density) != SAMPLES or not np.all(np.isfinite(density)):
        raise ValueError(f"{len(density)} densities for {SAMPLES} samples of the sine, or one is not finite")
    measured = np.fft.rfft(density)
    ideal = np.fft.rfft([ideal_density(v, vrefp, vrefn) for v in sine])

    ratio = measured[1] / ideal[1]
    if ratio.real <= 0:
        raise ValueError("ones density falls as the input rises: the DAC levels are swapped")
    third = abs(measured[3]) / abs(measured[1])
    if not third > 0:
        raise ValueError("no third harmonic could be measured")
    return Transfer(gain_pct=float(100 * (ratio.real - 1)), hd3_dbc=float(20 * np.log10(third)))


def transfer(plus, minus):
    return sine_transfer(plus.input, ones_density(plus, minus), plus.vrefp, plus.vrefn)


# SUMMARY
def worst_hd3(results, level=HEADLINE_LEVEL):
    """Largest HD3 (least negative) over the codes at one common mode."""
    return max(results[(level, code)].hd3_dbc for code in sorted({code for _, code in results}))


def gain_spread(results):
    """Largest minus smallest gain over the common modes, at the code where that is largest."""
    spreads = []
    for code in sorted({code for _, code in results}):
        gains = [results[(level, code)].gain_pct for level in LEVELS]
        spreads.append(max(gains) - min(gains))
    return max(spreads)


def sweep_path(folder, code, level, state):
    return Path(folder) / f"transfer_code{code}_{level}_{state}.txt"


def analyse(folder, codes=CODES):
    results = {}
    for code in codes:
        for level in LEVELS:
            plus = read_sweep(sweep_path(folder, code, level, "plus"))
            minus = read_sweep(sweep_path(folder, code, level, "minus"))
            results[(level, code)] = transfer(plus, minus)
    return results


def main():
    results = analyse(os.environ.get("SIGNOFF_DIR", "."))
    for code in CODES:
        for level in LEVELS:
            result = results[(level, code)]
            print(f"gain_pct_{level}_code{code} = {result.gain_pct:.3f}")
            print(f"hd3_dbc_{level}_code{code} = {result.hd3_dbc:.2f}")
    print(f"hd3_dbc = {worst_hd3(results):.2f}")
    print(f"gain_spread_pct = {gain_spread(results):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
