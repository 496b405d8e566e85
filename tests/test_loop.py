import math

import numpy as np
import pytest

from tobera import loop as model
from tobera.loop import (COSINE, DAC, ONE, SINE, V1, V2, Extremes, Loop, expm, loop_from_coefficients,
                         simulate, sqnr, state_matrix)

PERIOD = 1 / 6.4e6


def start_state(v1=0.0, v2=0.0, dac=0.0):
    state = np.zeros(6)
    state[[V1, V2, COSINE, SINE, DAC, ONE]] = [v1, v2, 1.0, 0.0, dac, 1.0]
    return state


# COEFFICIENTS
def test_coefficients_and_targets():
    loop = loop_from_coefficients(0.1, 0.3, scale1=0.22, c1=15e-12, c2=2e-12)
    assert loop.gm1a == loop.gm1b == pytest.approx(21.12e-6, rel=1e-12)
    assert loop.gm2a == pytest.approx(5.8182e-6, rel=1e-4)
    assert loop.gm2b == pytest.approx(3.84e-6, rel=1e-12)
    assert loop.k1 == pytest.approx(0.1, rel=1e-12)
    assert loop.k2 == pytest.approx(0.3, rel=1e-12)
    assert loop.scale1 == pytest.approx(0.22, rel=1e-12)
    assert loop.test_fo == pytest.approx(322.10e3, rel=1e-4)
    assert loop.test_q == pytest.approx(1.0541, rel=1e-4)


def test_k1_from_transconductances():
    loop = Loop(gm1a=20e-6, gm1b=20e-6, gm2a=8e-6, gm2b=5e-6, c1=15e-12, c2=2e-12)
    assert loop.k1 == pytest.approx(20e-6 * 8e-6 * PERIOD**2 / 30e-24, rel=1e-12)
    assert loop.k2 == pytest.approx(5e-6 * PERIOD / 2e-12, rel=1e-12)


# EXACT STEPS
def test_step_without_leak_is_polynomial():
    loop = loop_from_coefficients(0.1, 0.3)
    dc, dac, v1, v2, h = 0.2, 0.6, 0.01, -0.02, 0.4 * PERIOD
    state = expm(state_matrix(loop, dc=dc) * h) @ start_state(v1, v2, dac)
    slope = (loop.gm1a * dc - loop.gm1b * dac) / loop.c1
    assert state[V1] == pytest.approx(v1 + slope * h, rel=1e-12)
    expected = v2 + loop.gm2a / loop.c2 * (v1 * h + slope * h**2 / 2) - loop.gm2b * dac * h / loop.c2
    assert state[V2] == pytest.approx(expected, rel=1e-12)


def test_leak_settles_to_dc_gain():
    loop = loop_from_coefficients(0.1, 0.3, gain1=50.0, gain2=80.0)
    dc, dac = 0.01, 0.6
    state = expm(state_matrix(loop, dc=dc) * 1e-3) @ start_state(dac=dac)
    v1 = (loop.gm1a * dc - loop.gm1b * dac) / (loop.gm1a / 50.0)
    v2 = (loop.gm2a * v1 - loop.gm2b * dac) / (loop.gm2a / 80.0)
    assert state[V1] == pytest.approx(v1, rel=1e-9)
    assert state[V2] == pytest.approx(v2, rel=1e-9)


def test_leak_time_constant():
    loop = loop_from_coefficients(0.1, 0.3, gain1=50.0)
    dac, v1, h = -0.6, 0.05, 3 * PERIOD
    state = expm(state_matrix(loop) * h) @ start_state(v1, 0.0, dac)
    conductance = loop.gm1a / 50.0
    final = -loop.gm1b * dac / conductance
    decay = math.exp(-h * conductance / loop.c1)
    assert state[V1] == pytest.approx(final + (v1 - final) * decay, rel=1e-12)


def test_sine_input_is_integrated_exactly():
    loop = loop_from_coefficients(0.1, 0.3)
    amplitude, frequency, t = 0.3, 100e3, 3e-6
    omega = 2 * math.pi * frequency
    state = expm(state_matrix(loop, amplitude, frequency) * t) @ start_state()
    v1 = loop.gm1a * amplitude / (loop.c1 * omega) * (1 - math.cos(omega * t))
    v2 = loop.gm2a * loop.gm1a * amplitude / (loop.c1 * loop.c2 * omega) * (t - math.sin(omega * t) / omega)
    assert state[V1] == pytest.approx(v1, rel=1e-10)
    assert state[V2] == pytest.approx(v2, rel=1e-10)
    assert state[SINE] == pytest.approx(math.sin(omega * t), rel=1e-12)


# CLOSED LOOP
def polynomial_bits(loop, u, clocks):
    # Normalised states x1 = V1/(Gm1b T/C1 Vref) and x2 = V2/Vref, time in clocks.
    x1 = x2 = 0.0
    d = -1.0
    delay = loop.delay / loop.period
    bits = []
    for _ in range(clocks):
        bit = x2 > 0
        bits.append(int(bit))
        for h, level in ((delay, d), (1 - delay, 1.0 if bit else -1.0)):
            x2 += loop.k1 * (x1 * h + (u - level) * h * h / 2) - loop.k2 * level * h
            x1 += (u - level) * h
        d = 1.0 if bit else -1.0
    return np.array(bits)


def test_bits_match_polynomial_recurrence():
    loop = loop_from_coefficients(0.1, 0.3)
    run = simulate(loop, clocks=3000, dc=0.137, settle=0)
    assert np.array_equal(run.bits, polynomial_bits(loop, 0.137 / 0.6, 3000))


@pytest.mark.parametrize("dc, density", [(0.3, 0.75), (-0.3, 0.25), (0.15, 0.625)])
def test_dc_density(dc, density):
    run = simulate(loop_from_coefficients(0.1, 0.3), clocks=8192, dc=dc)
    assert run.bits.mean() == pytest.approx(density, abs=1e-3)


def test_input_offset_moves_density():
    run = simulate(loop_from_coefficients(0.1, 0.3, offset1=0.006), clocks=8192)
    assert run.bits.mean() == pytest.approx(0.505, abs=5e-4)


def test_comparator_offset_is_shaped_away():
    run = simulate(loop_from_coefficients(0.1, 0.3, offset_comparator=0.05), clocks=8192)
    assert run.bits.mean() == pytest.approx(0.5, abs=5e-4)


# PEAKS
def test_extremes_pick_the_larger_side():
    high = Extremes()
    for value in (0.2, -0.1, 0.3):
        high.add(value)
    low = Extremes()
    for value in (0.2, -0.4, 0.3):
        low.add(value)
    assert high.peak == 0.3
    assert low.peak == 0.4


def test_turning_point_inside_a_segment():
    # v = 2t - 2t^2 over one unit of time peaks at 0.5 when t = 0.5.
    extremes = Extremes()
    extremes.add(0.0)
    extremes.add_segment(0.0, 0.0, 2.0, -2.0, 1.0)
    assert extremes.peak == pytest.approx(0.5, rel=1e-12)


def test_peaks_against_fine_steps():
    loop = loop_from_coefficients(0.1, 0.3)
    clocks, amplitude, frequency = 3000, 0.3, 53 * 6.4e6 / 65536
    run = simulate(loop, clocks=clocks, amplitude=amplitude, frequency=frequency, settle=0)

    matrix = state_matrix(loop, amplitude, frequency)
    pieces = 64
    early = expm(matrix * loop.delay / pieces)
    late = expm(matrix * (loop.period - loop.delay) / pieces)
    state = start_state(dac=-0.6)
    v1 = [0.0]
    v2 = [0.0]
    for n in range(clocks):
        bit = run.bits[n]
        for step, level in ((early, None), (late, 0.6 if bit else -0.6)):
            if level is not None:
                state[DAC] = level
            for _ in range(pieces):
                state = step @ state
                v1.append(state[V1])
                v2.append(state[V2])
    assert run.v1_peak == pytest.approx(np.max(np.abs(v1)), rel=1e-4)
    assert run.v2_peak == pytest.approx(np.max(np.abs(v2)), rel=1e-4)


# SPECTRUM
def test_sqnr_of_known_tones():
    # Tone at bin 53 and a tone 60 dB down at bin 100 in band, with DC and a
    # large tone at bin 400, which lies out of band but inside a band twice as wide.
    n = np.arange(65536)
    samples = (0.3 + np.sin(2 * math.pi * 53 * n / 65536 + 0.4) + 1e-3 * np.sin(2 * math.pi * 100 * n / 65536)
               + 0.5 * np.sin(2 * math.pi * 400 * n / 65536))
    assert model.band_bins(65536) == 256
    assert sqnr(samples, 53, 256) == pytest.approx(60.0, abs=0.01)


def test_sqnr_refuses_tone_outside_band():
    with pytest.raises(ValueError):
        sqnr(np.ones(65536), 300, 256)
    with pytest.raises(ValueError):
        sqnr(np.ones(65536), 1, 256)


def test_tone_bin_is_odd_and_near_the_tone():
    assert model.tone_bin(65536) == 53
    assert model.tone_bin(4096) == 3


# LOOP FIGURES
def test_delayed_loop_figures():
    result = model.measure(loop_from_coefficients(0.1, 0.3))
    assert 75.0 < result.sqnr < 80.0
    assert 3.3 < result.v1_full_scales < 4.0
    assert 8.2 < result.v2_full_scales < 9.5


def test_loop_without_delay():
    result = model.measure(loop_from_coefficients(1.0, 1.5, delay=0.0))
    assert 83.0 < result.sqnr < 87.0


def test_command_prints_targets(capsys):
    model.main(["--clocks", "4096", "--c1", "30", "--c2", "4"])
    output = capsys.readouterr().out
    assert "Gm1a = Gm1b    42.24 uS" in output
    assert "Gm2b     7.68 uS" in output
    assert "test fo    322.1 kHz" in output
