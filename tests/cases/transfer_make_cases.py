from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VCM = 0.9
VREF = 0.3                          # VREFP and VREFN at VCM +/- VREF

# CUBIC TRANSFER
# Pair A gives G (v + K v^3) and pair B -/+ PAIR_B at the two DAC levels, so
# p(v) = 1/2 + G (v + K v^3) / (2 PAIR_B).
G = 40e-6                           # A/V
PAIR_B = 20e-6                      # A
K = 0.014                           # 1/V^2, HD3 near -70 dBc at 0.3 V peak
K_STRONG = 0.05                     # 1/V^2, HD3 near -59 dBc
INPUT = np.linspace(-0.6, 0.6, 121)


def write(name, columns):
    with open(HERE / name, "w") as stream:
        for row in zip(*columns):
            stream.write(" " + " ".join(f"{value: .10e}" for value in row) + " \n")


def sweep(current, vrefp=None, vrefn=None):
    count = len(INPUT)
    vrefp = np.full(count, VCM + VREF) if vrefp is None else vrefp
    vrefn = np.full(count, VCM - VREF) if vrefn is None else vrefn
    return [INPUT, current, INPUT, vrefp, INPUT, vrefn]


def pair_a(input, cubic=K):
    return G * (input + cubic * input**3)


def write_cubic_cases():
    write("transfer_cubic_plus.txt", sweep(pair_a(INPUT) - PAIR_B))
    write("transfer_cubic_minus.txt", sweep(pair_a(INPUT) + PAIR_B))
    write("transfer_strong_plus.txt", sweep(pair_a(INPUT, K_STRONG) - PAIR_B))
    write("transfer_strong_minus.txt", sweep(pair_a(INPUT, K_STRONG) + PAIR_B))

    # A reference that steps half-way through the sweep
    vrefp = np.full(len(INPUT), VCM + VREF)
    vrefp[60:] += 0.01
    write("transfer_reference_step.txt", sweep(pair_a(INPUT) - PAIR_B, vrefp=vrefp))

    # A current that ngspice could not print, and a line cut short
    lines = (HERE / "transfer_cubic_plus.txt").read_text().splitlines(keepends=True)
    fields = lines[40].split()
    fields[1] = "**********"
    garbled = lines[:40] + [" " + " ".join(fields) + " \n"] + lines[41:]
    (HERE / "transfer_garbled.txt").write_text("".join(garbled))
    short = lines[:40] + [" " + " ".join(lines[40].split()[:5]) + " \n"] + lines[41:]
    (HERE / "transfer_columns.txt").write_text("".join(short))


if __name__ == "__main__":
    write_cubic_cases()
