from dataclasses import dataclass

import numpy as np

VREF = 0.6                          # VREFP - VREFN, differential full scale


@dataclass(frozen=True)
class Window:
    """One counting window of a DC run.

    bits holds the DAC state at count + 1 sampling edges: bits[0] is the state
    already on the DAC at the first edge, bits[1:] the decisions that the window
    counts. v1 holds the differential first-integrator state at the first and
    the last of those edges.
    """
    bits: np.ndarray
    v1_start: float
    v1_end: float

    def __post_init__(self):
        bits = np.asarray(self.bits)
        if bits.ndim != 1 or bits.size < 2:
            raise ValueError(f"a window needs at least two DAC states, got {bits.size}")
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError("DAC states must be 0 or 1")
        if not (np.isfinite(self.v1_start) and np.isfinite(self.v1_end)):
            raise ValueError("non-finite first-integrator state")

    @property
    def count(self):
        return len(self.bits) - 1

    @property
    def density(self):
        return float(np.mean(self.bits[1:]))

    def corrected_density(self, scale1, vref=VREF):
        """Density that a window with no first-integrator change would give.

        Between two sampling edges the DAC holds the old state for half a
        period and the new one for the rest, so the first and the last state
        count half. Over the window C1 dV1 = T (Gm1a vin - Gm1b vref (2 p - 1))
        with p that weighted mean, so p + dV1 / (2 vref count scale1) is the
        stationary density, scale1 = Gm1b T / C1.
        """
        if not scale1 > 0:
            raise ValueError(f"Gm1b T / C1 = {scale1} is not positive")
        bits = np.asarray(self.bits, dtype=float)
        weighted = (bits[0] / 2 + bits[1:-1].sum() + bits[-1] / 2) / self.count
        return weighted + (self.v1_end - self.v1_start) / (2 * vref * self.count * scale1)


@dataclass(frozen=True)
class Agreement:
    raw: float                      # model density minus transistor density
    corrected: float


def agreement(model, transistors, scale1, vref=VREF):
    if model.count != transistors.count:
        raise ValueError(f"windows of {model.count} and {transistors.count} clocks")
    return Agreement(raw=model.density - transistors.density,
                     corrected=model.corrected_density(scale1, vref) - transistors.corrected_density(scale1, vref))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
