import math

import numpy as np
import pytest

from tobera.biquad import fit_lowpass, lowpass, phase_crossing, read_ac

FREQUENCY = np.logspace(4, 7, 61)


def delayed(fo, q, gain, delay):
    return lowpass(FREQUENCY, fo, q, gain) * np.exp(-2j * math.pi * FREQUENCY * delay)


def crossing_of_model(fo, q, delay):
    # Bisection on the analytic phase, independent of the sampled data.
    def phase(f):
        x = f / fo
        return -math.atan2(x / q, 1 - x * x) - 2 * math.pi * f * delay + math.pi / 2

    low, high = fo / 2, fo * 2
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) > 0 else (low, middle)
    return middle


# FIT
def test_exact_biquad():
    fit = fit_lowpass(FREQUENCY, lowpass(FREQUENCY, 322.1e3, 1.054, 0.98))
    assert fit.fo == pytest.approx(322.1e3, rel=1e-9)
    assert fit.q == pytest.approx(1.054, rel=1e-9)
    assert fit.gain == pytest.approx(0.98, rel=1e-9)
    assert fit.residual < 1e-12


def test_low_q_biquad():
    fit = fit_lowpass(FREQUENCY, lowpass(FREQUENCY, 455.5e3, 0.75, 1.0))
    assert fit.fo == pytest.approx(455.5e3, rel=1e-9)
    assert fit.q == pytest.approx(0.75, rel=1e-9)


def test_small_delay_pulls_fit_little():
    # 0.1 degree of extra phase at fo moves the fitted fo by about 0.08%.
    fo = 322.1e3
    fit = fit_lowpass(FREQUENCY, delayed(fo, 1.054, 1.0, 0.1 / 360 / fo))
    assert fit.fo == pytest.approx(fo, rel=1.5e-3)
    assert fit.q == pytest.approx(1.054, rel=1e-2)
    assert fit.gain == pytest.approx(1.0, rel=1e-3)
    assert 1e-3 < fit.residual < 0.05


def test_delay_term_takes_up_extra_phase():
    fo = 322.1e3
    fit = fit_lowpass(FREQUENCY, delayed(fo, 1.054, 1.0, 1.0 / 360 / fo), extra_delay=True)
    assert fit.fo == pytest.approx(fo, rel=1e-9)
    assert fit.q == pytest.approx(1.054, rel=1e-9)
    assert fit.extra_phase(fo) == pytest.approx(-1.0, abs=1e-9)
    assert fit.residual < 1e-12


def test_fit_of_ngspice_file(cases):
    frequency, response = read_ac(cases / "biquad_ac.txt")
    assert len(frequency) == 61
    fit = fit_lowpass(frequency, response, extra_delay=True)
    assert fit.fo == pytest.approx(322.1e3, rel=1e-6)
    assert fit.q == pytest.approx(1.054, rel=1e-6)
    assert fit.gain == pytest.approx(1.0, rel=1e-6)
    assert fit.delay == pytest.approx(2e-9, rel=1e-4)
    plain = fit_lowpass(frequency, response)
    assert plain.fo == pytest.approx(322.1e3, rel=5e-3)
    assert plain.fo < 322.1e3


# PHASE CROSSING
def test_crossing_of_exact_biquad_is_fo():
    assert phase_crossing(FREQUENCY, lowpass(FREQUENCY, 400e3, 0.5, 1.0)) == pytest.approx(400e3, rel=1e-4)


def test_crossing_moves_with_delay():
    # One degree at fo with Q = 0.5 lowers the crossing by about 1.7%.
    fo = 400e3
    delay = 1.0 / 360 / fo
    expected = crossing_of_model(fo, 0.5, delay)
    assert expected == pytest.approx(fo * 0.983, rel=2e-3)
    assert phase_crossing(FREQUENCY, delayed(fo, 0.5, 1.0, delay)) == pytest.approx(expected, rel=1e-4)


def test_no_crossing():
    first_order = 1 / (1 + 1j * FREQUENCY / 300e3)
    with pytest.raises(ValueError, match="does not cross"):
        phase_crossing(FREQUENCY, first_order)


# BAD DATA
def test_missing_file(cases):
    with pytest.raises(FileNotFoundError):
        read_ac(cases / "no_such_ac.txt")


def test_non_finite_value(cases):
    with pytest.raises(ValueError, match="non-finite"):
        read_ac(cases / "biquad_nan.txt")


def test_too_few_points(cases):
    with pytest.raises(ValueError, match="at least 5"):
        read_ac(cases / "biquad_short.txt")


def test_transient_file_is_not_ac(cases):
    with pytest.raises(ValueError, match="columns"):
        read_ac(cases / "density_clock_bit.txt")


def test_frequency_not_increasing():
    response = lowpass(FREQUENCY, 322.1e3, 1.054, 1.0)
    with pytest.raises(ValueError, match="increasing"):
        fit_lowpass(FREQUENCY[::-1], response[::-1])


def test_high_pass_is_refused():
    s = 2j * math.pi * FREQUENCY
    wo = 2 * math.pi * 322.1e3
    with pytest.raises(ValueError, match="low-pass"):
        fit_lowpass(FREQUENCY, s**2 / (s**2 + s * wo + wo**2))


def test_inverted_gain_is_refused():
    with pytest.raises(ValueError, match="low-pass"):
        fit_lowpass(FREQUENCY, -lowpass(FREQUENCY, 322.1e3, 1.054, 1.0))
