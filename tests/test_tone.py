import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from tone import bit_record

VDD = 1.8
PERIOD = 156.25e-9


def write_bits(path, bits, lead_ns=20.0):
    """CLK and BIT as wrdata writes them: BIT settles lead_ns after each falling edge."""
    time = np.arange(0, (len(bits) + 1) * PERIOD, 2e-9)
    clock = np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = index * PERIOD + lead_ns * 1e-9
        level[time >= start] = VDD * bit
    rows = np.column_stack([time, clock, time, level])
    np.savetxt(path, rows)


def test_bits_read_at_the_rising_edges(tmp_path):
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    path = tmp_path / "bits.txt"
    write_bits(path, bits)
    assert list(bit_record(path, VDD, 2, 6)) == [2.0 * bit - 1 for bit in bits[2:8]]


def test_record_longer_than_the_wave_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_bits(path, [1, 0, 1, 0])
    with pytest.raises(ValueError):
        bit_record(path, VDD, 2, 8)


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0 0 0\n1e-9 x 1e-9 0\n")
    with pytest.raises(ValueError):
        bit_record(path, VDD, 0, 1)
