from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
APPLIED = 356.56e3
PHASE = -91.6                       # V2 against the input, degrees
OFFSET = 0.04                       # V at the comparator
AMPLITUDE = 0.27                    # V2 peak, differential


def tester_readings():
    # Eight periods of 18 readings: one on either crossing expected for -91 degrees
    # and the offset, slid from -3.5 to +3.5 degrees, the rest spread evenly between.
    shift = np.degrees(np.arcsin(OFFSET / AMPLITUDE))
    rising, falling = 91.0 - shift, 271.0 + shift
    phases = []
    for slide in np.linspace(-3.5, 3.5, 8):
        phases += list(np.linspace(rising, falling, 9, endpoint=False) + slide)
        phases += list(np.linspace(falling, rising + 360, 9, endpoint=False) + slide)
    phases = np.mod(phases, 360)
    bits = (AMPLITUDE * np.sin(np.radians(phases + PHASE)) + OFFSET > 0).astype(int)
    return [f"{phase:.6f} {bit}" for phase, bit in zip(phases, bits)]


def wrdata_lines():
    # A 1 MHz clock rising at 1, 2, ... 20 us (mid-level on the edge) on a 50 kHz
    # sine. BIT is the decision of the edge before, so it is high from the falling
    # edge after 2 us to the falling edge after 12 us.
    index = np.arange(409)
    time = index * 50e-9
    clock = np.where(index % 20 < 10, 1.8, 0.0)
    clock[index % 20 == 0] = 0.9
    clock[index < 10] = 0.0
    bit = np.where((time > 2.5e-6) & (time < 12.5e-6), 1.8, 0.0)
    return [f" {t:.6e}  {c:.6e}  {t:.6e}  {b:.6e}" for t, c, b in zip(time, clock, bit)]


def write(name, lines):
    (HERE / name).write_text("".join(f"{line}\n" for line in lines))


def main():
    readings = tester_readings()
    write("readout_tester.txt", ["# phase_deg bit", *readings])
    write("readout_garbled.txt", readings[:50] + [readings[50] + " 1"] + readings[51:])
    write("readout_bit.txt", readings[:50] + [readings[50].split()[0] + " 2"] + readings[51:])
    write("readout_nan.txt", readings[:50] + ["nan 1"] + readings[51:])
    write("readout_empty.txt", ["# phase_deg bit"])
    write("readout_wrdata.txt", wrdata_lines())


if __name__ == "__main__":
    main()
