from dataclasses import dataclass

import numpy as np

from tobera.wrdata import read_transient

LEAD = 1e-9                         # BIT is sampled this long before each rising CLK edge


# SAMPLING
def rising_edges(time, voltage, threshold):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, end = voltage[index], voltage[index + 1]
    return time[index] + (threshold - start) / (end - start) * (time[index + 1] - time[index])


def clock_instants(time, clock, vdd, lead=LEAD):
    return rising_edges(time, clock, vdd / 2) - lead


def sample(time, voltage, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, time, voltage)


# ONES DENSITY
def ones_density(time, bit, instants, vdd, start, count):
    """Fraction of ones in count samples of BIT from sample index start, threshold VDD/2."""
    if start < 0 or count <= 0:
        raise ValueError(f"bad window: start {start}, count {count}")
    if start + count > len(instants):
        raise ValueError(f"{len(instants)} clocks in the waveform, {start + count} needed")
    levels = sample(time, bit, np.asarray(instants)[start:start + count])
    return float(np.count_nonzero(levels > vdd / 2)) / count


def density_from_wrdata(path, vdd, start, count, lead=LEAD):
    """Ones density from a wrdata file holding CLK then BIT."""
    time, (clock, bit) = read_transient(path, vectors=2)
    return ones_density(time, bit, clock_instants(time, clock, vdd, lead), vdd, start, count)


# DC DENSITY ERROR
def ideal_density(vin, vrefp, vrefn):
    vref = vrefp - vrefn
    if vref <= 0:
        raise ValueError(f"VREFP - VREFN = {vref} V is not positive")
    if abs(vin) >= vref:
        raise ValueError(f"input {vin} V is outside full scale {vref} V")
    return (1 + vin / vref) / 2


@dataclass(frozen=True)
class DensityError:
    positive: float                 # density minus ideal with +Vin
    negative: float                 # density minus ideal with -Vin

    @property
    def worst(self):
        return max(abs(self.positive), abs(self.negative))

    @property
    def worst_run(self):
        return "positive" if abs(self.positive) >= abs(self.negative) else "negative"


def dc_density_error(density_positive, density_negative, vin, vrefp, vrefn):
    """Errors of the +Vin and -Vin runs against (1 + Vin/Vref)/2, Vin differential."""
    for density in (density_positive, density_negative):
        if not 0 <= density <= 1:
            raise ValueError(f"density {density} is not between 0 and 1")
    return DensityError(positive=density_positive - ideal_density(vin, vrefp, vrefn),
                        negative=density_negative - ideal_density(-vin, vrefp, vrefn))
