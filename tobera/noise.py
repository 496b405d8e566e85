import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobera import netlist

CLOCK = 6.4e6
RECORD = 2**16
FIRST_BIN = CLOCK / RECORD          # the model's first in-band FFT bin, 97.66 Hz
BAND = 25e3
CODES = (0, 31)


# ASCII RAW FILES
def read_raw(path):
    """Vectors of an ngspice ASCII raw file: {name: array}, all real."""
    path = Path(path)
    lines = path.read_text().splitlines()
    names, points, count, start = [], None, None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex vectors, expected a noise plot")
        elif line.startswith("Variables:"):
            if count is None:
                raise ValueError(f"{path}: no variable count before the variable list")
            for entry in lines[index + 1:index + 1 + count]:
                fields = entry.split()
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {entry!r}")
                names.append(fields[1])
        elif line.startswith("Values:"):
            start = index + 1
            break
    if start is None or points is None or count is None or len(names) != count:
        raise ValueError(f"{path}: not an ngspice ASCII raw file")

    tokens = " ".join(lines[start:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise ValueError(f"{path}: garbled value") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


# INTEGRATION
def integrate(frequency, density_squared, low=FIRST_BIN, high=BAND):
    """Integral of a power density over [low, high], trapezoids in log frequency.

    The ends are interpolated in log-log, since an AC sweep by decades does not land on them.
    """
    frequency = np.asarray(frequency, dtype=float)
    density_squared = np.asarray(density_squared, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high:
        raise ValueError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    if inside.sum() < 10:
        raise ValueError("fewer than 10 points in band")
    log_f = np.log(frequency)
    floor = np.maximum(density_squared, 1e-300)
    ends = np.exp(np.interp(np.log([low, high]), log_f, np.log(floor)))
    ends[density_squared.max() <= 0] = 0.0
    f = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([ends[0]], density_squared[inside], [ends[1]]))
    return float(np.trapezoid(values * f, np.log(f)))


@dataclass(frozen=True)
class Contribution:
    device: str
    part: str                       # 1overf, id, rbody_thermal, ...
    power: float                    # V^2, referred to the input

    @property
    def flicker(self):
        return "1overf" in self.part


@dataclass(frozen=True)
class Breakdown:
    total: float                    # V^2 from inoise_spectrum
    contributions: tuple

    @property
    def total_uv(self):
        return 1e6 * math.sqrt(self.total)

    def share_uv(self, select):
        return 1e6 * math.sqrt(sum(c.power for c in self.contributions if select(c)))

    @property
    def flicker_uv(self):
        return self.share_uv(lambda c: c.flicker)

    @property
    def thermal_uv(self):
        return self.share_uv(lambda c: not c.flicker)

    def by_device(self, merge_units=False):
        """Noise power a device, largest first; merge_units adds up the fdda units of an integrator."""
        devices = {}
        for c in self.contributions:
            device = re.sub(r"\.xunit\d+\.", ".xunit*.", c.device) if merge_units else c.device
            devices[device] = devices.get(device, 0.0) + c.power
        return sorted(devices.items(), key=lambda item: -item[1])


def leaves(names):
    """Leaf noise sources among the vector names, as {name: (device, part)}.

    ngspice lists each device's total beside its parts (onoise.m.<path>.<model> beside
    .../id and .../1overf, onoise_r.<path>.rbody beside ..._thermal), so a name that
    prefixes another is a total and is left out.
    """
    names = [name for name in names
             if name.startswith("onoise") and name != "onoise_spectrum" and not name.startswith("onoise_total")]
    found = {}
    for name in names:
        if any(other != name and other.startswith((name + ".", name + "_")) for other in names):
            continue
        if name.startswith("onoise."):
            device, _, part = name[len("onoise."):].rpartition(".")
        else:
            # onoise_r.<path>.rbody_thermal for the kit's resistors, onoise_<name>_thermal for plain ones
            body = name[len("onoise_r."):] if name.startswith("onoise_r.") else name[len("onoise_"):]
            stem, _, part = body.rpartition("_")
            device = stem.rpartition(".")[0] if name.startswith("onoise_r.") else stem
        found[name] = (device, part)
    return found


def breakdown(vectors, low=FIRST_BIN, high=BAND):
    """Input-referred contribution of every leaf noise source, from the noise1 plot."""
    for required in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if required not in vectors:
            raise ValueError(f"no vector {required}")
    frequency = vectors["frequency"]
    inoise, onoise = vectors["inoise_spectrum"], vectors["onoise_spectrum"]
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ValueError("a noise spectrum is not positive")
    gain_squared = (onoise / inoise) ** 2

    contributions = []
    for name, (device, part) in leaves(vectors).items():
        density = vectors[name]
        if np.any(density < 0):
            raise ValueError(f"{name} is negative")
        contributions.append(Contribution(device, part, integrate(frequency, density**2 / gain_squared,
                                                                         low, high)))
    if not contributions:
        raise ValueError("no device noise in the plot (pts_per_summary missing?)")
    return Breakdown(integrate(frequency, inoise**2, low, high), tuple(contributions))


def silent_resistors(vectors, shorted=()):
    """Poly resistors whose thermal noise is zero over the whole spectrum.

    A resistor whose two ends are one net (the layout's dummies, listed in shorted by
    instance path) has no noise to give and is not counted.
    """
    prefixes = tuple(f"onoise_r.{path}." for path in shorted)
    return sorted(name for name, density in vectors.items()
                  if name.startswith("onoise_r.") and name.endswith("rbody_thermal") and not np.any(density > 0)
                  and not name.startswith(prefixes))


# BENCH POST-PROCESSING
def report(run, codes=CODES, out=None):
    out = sys.stdout if out is None else out
    run = Path(run)
    deck = run / "run.sp"
    shorted = netlist.shorted_resistors(deck) if deck.is_file() else ()
    results = {}
    for code in codes:
        vectors = read_raw(run / f"noise_code{code}.raw")
        silent = silent_resistors(vectors, shorted)
        if silent:
            raise ValueError(f"code {code}: poly resistors without noise: {', '.join(silent)}")
        if not any(name.endswith("rbody_thermal") for name in vectors):
            raise ValueError(f"code {code}: no poly resistor in the noise plot")
        results[code] = breakdown(vectors)

    for code, result in results.items():
        int2 = result.share_uv(lambda c: ".xint2." in f".{c.device}.")
        print(f"noise_uv_code{code} = {result.total_uv:.3f}", file=out)
        print(f"flicker_uv_code{code} = {result.flicker_uv:.3f}", file=out)
        print(f"thermal_uv_code{code} = {result.thermal_uv:.3f}", file=out)
        print(f"int2_uv_code{code} = {int2:.3f}", file=out)
        largest = ", ".join(f"{device} {1e6 * math.sqrt(power):.1f} uV"
                            for device, power in result.by_device(merge_units=True)[:3])
        print(f"largest at code {code}: {largest}", file=out)

    worst = max(results, key=lambda code: results[code].total)
    print(f"first_bin_hz = {FIRST_BIN:.5f}", file=out)
    print(f"noise_uv = {results[worst].total_uv:.3f}", file=out)
    print(f"flicker_uv = {results[worst].flicker_uv:.3f}", file=out)
    print(f"thermal_uv = {results[worst].thermal_uv:.3f}", file=out)
    print(f"int2_uv = {results[worst].share_uv(lambda c: '.xint2.' in f'.{c.device}.'):.3f}", file=out)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="in-band input-referred noise from the noise bench")
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    report(options.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
