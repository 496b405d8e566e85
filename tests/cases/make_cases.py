import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 156.25e-9
VDD = 1.8
CLOCK_EDGE = 0.2e-9
BIT_EDGE = 0.3e-9
CLOCK_TO_Q = 1e-9

# BIT before each rising CLK edge, with two weak levels near VDD/2
PATTERN = "1101110111101101110111011110110110011101"
WEAK = {5: 0.95, 9: 0.85}

FO = 322.1e3
Q = 1.054
GAIN = 1.0
DELAY = 2e-9


def write(name, rows, header=None):
    with open(HERE / name, "w") as stream:
        if header:
            stream.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        for row in rows:
            stream.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


# CLOCK AND BIT
def clock_and_bit():
    clocks = len(PATTERN)
    end = clocks * PERIOD + PERIOD / 4

    # CLK starts high, falls at T/2 + nT and rises at (n + 1)T.
    clock_time = [0.0]
    clock_level = [VDD]
    for n in range(clocks + 1):
        fall = PERIOD / 2 + n * PERIOD
        clock_time += [fall - CLOCK_EDGE / 2, fall + CLOCK_EDGE / 2]
        clock_level += [VDD, 0.0]
        rise = (n + 1) * PERIOD
        if rise < end:
            clock_time += [rise - CLOCK_EDGE / 2, rise + CLOCK_EDGE / 2]
            clock_level += [0.0, VDD]
    clock_time.append(end)
    clock_level.append(clock_level[-1])

    # BIT takes bit n one clock-to-Q after falling edge n.
    bit_time = [0.0]
    bit_level = [0.0]
    for n, value in enumerate(PATTERN):
        level = WEAK.get(n, VDD if value == "1" else 0.0)
        change = PERIOD / 2 + n * PERIOD + CLOCK_TO_Q
        bit_time += [change, change + BIT_EDGE]
        bit_level += [bit_level[-1], level]
    bit_time.append(end)
    bit_level.append(bit_level[-1])

    time = np.unique(np.concatenate([clock_time, bit_time]))
    clock = np.interp(time, clock_time, clock_level)
    bit = np.interp(time, bit_time, bit_level)
    return time, clock, bit


def write_density_cases():
    time, clock, bit = clock_and_bit()
    rows = np.column_stack([time, clock, time, bit])
    write("density_clock_bit.txt", rows, header=["time", "v(clk)", "time", "v(bit)"])

    lines = (HERE / "density_clock_bit.txt").read_text().splitlines(keepends=True)
    garbled = lines[:40] + [" 3.12500000e-07  1.80000000e+00  3.12500000e-07  ********** \n"] + lines[40:80]
    (HERE / "density_nonnumeric.txt").write_text("".join(garbled))
    truncated = lines[:40] + [" 3.12500000e-07  1.80000000e+00  3.12500000e-07 \n"] + lines[40:80]
    (HERE / "density_columns.txt").write_text("".join(truncated))
    shifted = rows[:80].copy()
    shifted[30, 2] += 1e-9
    write("density_timebase.txt", shifted)


# FREQUENCY RESPONSE
def write_biquad_cases():
    frequency = np.logspace(4, 7, 61)
    s = 2j * math.pi * frequency
    wo = 2 * math.pi * FO
    response = GAIN * wo**2 / (s**2 + s * wo / Q + wo**2) * np.exp(-s * DELAY)
    rows = np.column_stack([frequency, response.real, response.imag])
    write("biquad_ac.txt", rows, header=["frequency", "v(v2)", "v(v2)"])
    write("biquad_short.txt", rows[28:32])
    garbled = rows.copy()
    garbled[20, 1] = math.nan
    write("biquad_nan.txt", garbled)


if __name__ == "__main__":
    write_density_cases()
    write_biquad_cases()
