import zlib
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LENGTH = 4096
TONE_BIN = 11                       # 17.19 kHz at 6.4 MHz
LEVEL = 0.5                         # -6 dBFS


def first_order_bits(level, length, tone_bin, seed_name):
    # First-order loop on a sine, so the stream is a real +/-1 record whose tone is known.
    rng = np.random.default_rng(zlib.crc32(seed_name.encode()))
    state = rng.uniform(-0.5, 0.5)
    bits = np.empty(length)
    for n in range(length):
        bit = 1.0 if state >= 0 else -1.0
        bits[n] = bit
        state += level * np.sin(2 * np.pi * tone_bin * n / length) - bit
    return bits


def write(name, lines):
    (HERE / name).write_text("".join(f"{line}\n" for line in lines))


def main():
    samples = 0.3 * first_order_bits(LEVEL, LENGTH, TONE_BIN, "spectrum case tone")
    write("spectrum_tone.txt", [f"{value:+.1f}" for value in samples])
    write("spectrum_nan.txt", [f"{value:+.1f}" for value in samples[:100]] + ["nan"]
          + [f"{value:+.1f}" for value in samples[101:]])
    write("spectrum_garbled.txt", [f"{value:+.1f}" for value in samples[:2000]] + ["+0.3 -0.3"]
          + [f"{value:+.1f}" for value in samples[2001:]])
    write("spectrum_short.txt", [f"{value:+.1f}" for value in samples[:LENGTH - 1]])
    write("spectrum_empty.txt", [])


if __name__ == "__main__":
    main()
