import numpy as np
import pytest

from tobera.density import (clock_instants, dc_density_error, density_from_wrdata, ideal_density,
                            ones_density, rising_edges)
from tobera.wrdata import read_transient

PERIOD = 156.25e-9


# CLOCKED DENSITY
def test_known_pattern_at_rising_edges(cases):
    # Clocks 2 to 33 hold 23 ones, and the 0.85 V level of clock 9 is a zero at 1.8 V.
    assert density_from_wrdata(cases / "density_clock_bit.txt", vdd=1.8, start=2, count=32) == 22 / 32


def test_threshold_follows_vdd(cases):
    assert density_from_wrdata(cases / "density_clock_bit.txt", vdd=1.62, start=2, count=32) == 23 / 32


def test_window_start(cases):
    assert density_from_wrdata(cases / "density_clock_bit.txt", vdd=1.8, start=0, count=32) == 23 / 32


def test_falling_edges_give_another_count(cases):
    time, (clock, bit) = read_transient(cases / "density_clock_bit.txt", vectors=2)
    falling = rising_edges(time, 1.8 - clock, 0.9) - 1e-9
    assert ones_density(time, bit, falling, 1.8, start=2, count=32) == 23 / 32


def test_rising_edges_are_found_at_the_crossing(cases):
    time, (clock, _) = read_transient(cases / "density_clock_bit.txt", vectors=2)
    edges = rising_edges(time, clock, 0.9)
    assert len(edges) == 40
    assert np.allclose(edges, PERIOD * np.arange(1, 41), rtol=0, atol=1e-13)
    assert np.allclose(clock_instants(time, clock, 1.8), edges - 1e-9, rtol=0, atol=1e-15)


def test_given_instants(cases):
    time, (_, bit) = read_transient(cases / "density_clock_bit.txt", vectors=2)
    middle = PERIOD * (np.arange(40) + 0.75)
    assert ones_density(time, bit, middle, 1.8, start=2, count=32) == 22 / 32


def test_too_few_clocks(cases):
    with pytest.raises(ValueError, match="40 clocks"):
        density_from_wrdata(cases / "density_clock_bit.txt", vdd=1.8, start=10, count=32)


def test_instant_outside_waveform(cases):
    time, (_, bit) = read_transient(cases / "density_clock_bit.txt", vectors=2)
    with pytest.raises(ValueError, match="outside"):
        ones_density(time, bit, [-1e-9, 1e-9], 1.8, start=0, count=2)


# READER
def test_missing_file(cases):
    with pytest.raises(FileNotFoundError):
        density_from_wrdata(cases / "no_such_run.txt", vdd=1.8, start=0, count=32)


def test_non_numeric_line(cases):
    with pytest.raises(ValueError, match="not numeric"):
        read_transient(cases / "density_nonnumeric.txt", vectors=2)


def test_wrong_column_count(cases):
    with pytest.raises(ValueError, match="3 columns, expected 4"):
        read_transient(cases / "density_columns.txt", vectors=2)


def test_one_vector_read_as_two(cases):
    with pytest.raises(ValueError, match="4 columns, expected 2"):
        read_transient(cases / "density_clock_bit.txt", vectors=1)


def test_time_columns_differ(cases):
    with pytest.raises(ValueError, match="time column"):
        read_transient(cases / "density_timebase.txt", vectors=2)


# DC DENSITY ERROR
def test_ideal_density_uses_reference_difference():
    assert ideal_density(0.3, 1.2, 0.6) == pytest.approx(0.75, abs=1e-15)
    assert ideal_density(-0.3, 1.2, 0.6) == pytest.approx(0.25, abs=1e-15)
    assert ideal_density(0.15, 1.05, 0.75) == pytest.approx(0.75, abs=1e-15)


def test_worse_at_positive_input():
    error = dc_density_error(0.760, 0.245, 0.3, 1.2, 0.6)
    assert error.positive == pytest.approx(0.010, abs=1e-12)
    assert error.negative == pytest.approx(-0.005, abs=1e-12)
    assert error.worst == pytest.approx(0.010, abs=1e-12)
    assert error.worst_run == "positive"


def test_worse_at_negative_input():
    error = dc_density_error(0.752, 0.238, 0.3, 1.2, 0.6)
    assert error.positive == pytest.approx(0.002, abs=1e-12)
    assert error.negative == pytest.approx(-0.012, abs=1e-12)
    assert error.worst == pytest.approx(0.012, abs=1e-12)
    assert error.worst_run == "negative"


def test_bad_references_and_densities():
    with pytest.raises(ValueError):
        ideal_density(0.3, 0.6, 1.2)
    with pytest.raises(ValueError):
        ideal_density(0.7, 1.2, 0.6)
    with pytest.raises(ValueError):
        dc_density_error(1.2, 0.25, 0.3, 1.2, 0.6)
