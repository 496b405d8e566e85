import math

import numpy as np
import pytest

from tobera import loop as model
from tobera.loop import (COSINE, DAC, ONE, SINE, V1, V2, Extremes, Loop, expm, loop_from_coefficients,
                         simulate, sqnr, state_matrix, state_size, x_states)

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


def fine_peaks(loop, run, clocks, amplitude, frequency, pieces, state):
    """Largest |V1| and |V2| of the run's bit stream stepped in fine pieces."""
    matrix = state_matrix(loop, amplitude, frequency)
    early = expm(matrix * loop.delay / pieces)
    late = expm(matrix * (loop.period - loop.delay) / pieces)
    v1, v2 = [0.0], [0.0]
    for n in range(clocks):
        for step, level in ((early, None), (late, 0.6 if run.bits[n] else -0.6)):
            if level is not None:
                state[DAC] = level
            for _ in range(pieces):
                state = step @ state
                v1.append(state[V1])
                v2.append(state[V2])
    return np.max(np.abs(v1)), np.max(np.abs(v2))


def test_peaks_against_fine_steps():
    loop = loop_from_coefficients(0.1, 0.3)
    clocks, amplitude, frequency = 3000, 0.3, 53 * 6.4e6 / 65536
    run = simulate(loop, clocks=clocks, amplitude=amplitude, frequency=frequency, settle=0)

    v1, v2 = fine_peaks(loop, run, clocks, amplitude, frequency, 64, start_state(dac=-0.6))
    assert run.v1_peak == pytest.approx(v1, rel=1e-4)
    assert run.v2_peak == pytest.approx(v2, rel=1e-4)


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


# X POLES
def x_loop(**options):
    return loop_from_coefficients(0.1, 0.3, **options)


def unequal_loop(**options):
    # Unequal pairs, so that a swapped Gm shows in the step tests.
    return Loop(gm1a=20e-6, gm1b=25e-6, gm2a=8e-6, gm2b=5e-6, c1=15e-12, c2=2e-12, **options)


def test_x_pole_from_the_load():
    # (1 - 2/3) 30 uS / (2 pi 1 pF)
    assert model.x_pole_hz(2 / 3, 30e-6, 1e-12) == pytest.approx(1.591549e6, rel=1e-6)


def test_x_states_follow_the_finite_poles():
    assert x_states(x_loop()) == (None, None)
    assert state_size(x_loop()) == 6
    assert x_states(x_loop(x_pole1_hz=2e6)) == (6, None)
    assert x_states(x_loop(x_pole2_hz=2e6)) == (None, 6)
    assert x_states(x_loop(x_pole1_hz=2e6, x_pole2_hz=5e6)) == (6, 7)
    assert state_matrix(x_loop(x_pole1_hz=2e6, x_pole2_hz=5e6)).shape == (8, 8)


@pytest.mark.parametrize("pole", [0.0, -1e6, math.nan, -math.inf])
def test_x_pole_must_be_positive(pole):
    with pytest.raises(ValueError):
        state_matrix(x_loop(x_pole2_hz=pole))


def test_no_pole_matrix_is_unchanged():
    loop = x_loop(gain1=50.0, gain2=80.0, offset1=0.002, offset2=0.003)
    matrix = state_matrix(loop, 0.3, 5e3, 0.1)
    assert matrix[V1, SINE] == loop.gm1a * 0.3 / loop.c1
    assert matrix[V1, ONE] == pytest.approx(loop.gm1a * 0.102 / loop.c1, rel=1e-15)
    assert matrix[V1, V1] == -loop.gm1a / 50.0 / loop.c1
    assert matrix[V2, V1] == loop.gm2a / loop.c2
    assert matrix[V2, DAC] == -loop.gm2b / loop.c2


def pole_state(size, v1=0.0, v2=0.0, dac=0.0):
    state = np.zeros(size)
    state[:6] = start_state(v1, v2, dac)
    return state


def test_int1_x_pole_step_closed_form():
    pole = 2e6
    loop = unequal_loop(x_pole1_hz=pole)
    dc, dac, v1, h = 0.2, 0.6, 0.01, 0.7 * PERIOD
    omega = 2 * math.pi * pole
    state = expm(state_matrix(loop, dc=dc) * h) @ pole_state(7, v1, 0.0, dac)
    target = dc - loop.gm1b / loop.gm1a * dac
    assert state[6] == pytest.approx(target * (1 - math.exp(-omega * h)), rel=1e-12)
    lagged = h - (1 - math.exp(-omega * h)) / omega
    assert state[V1] == pytest.approx(v1 + loop.gm1a / loop.c1 * target * lagged, rel=1e-12)


def test_int2_x_pole_step_closed_form():
    # An input of Gm1b/Gm1a times the DAC level holds V1, so int2's X state sees a clean step.
    pole = 5e6
    loop = unequal_loop(x_pole2_hz=pole)
    dac, v1, v2, h = 0.6, 0.05, -0.02, 1.3 * PERIOD
    omega = 2 * math.pi * pole
    state = expm(state_matrix(loop, dc=1.25 * dac) * h) @ pole_state(7, v1, v2, dac)
    target = v1 - loop.gm2b / loop.gm2a * dac
    assert state[V1] == pytest.approx(v1, rel=1e-12)
    assert state[6] == pytest.approx(target * (1 - math.exp(-omega * h)), rel=1e-12)
    lagged = h - (1 - math.exp(-omega * h)) / omega
    assert state[V2] == pytest.approx(v2 + loop.gm2a / loop.c2 * target * lagged, rel=1e-12)


def test_x_poles_of_both_integrators_keep_their_states():
    # int1 has no net current, so its X state stays at zero and int2's is number 7.
    loop = unequal_loop(x_pole1_hz=1e6, x_pole2_hz=3e6)
    dac, v1, h = -0.6, 0.08, PERIOD
    state = expm(state_matrix(loop, dc=1.25 * dac) * h) @ pole_state(8, v1, 0.0, dac)
    target = v1 - loop.gm2b / loop.gm2a * dac
    assert state[6] == pytest.approx(0.0, abs=1e-15)
    assert state[7] == pytest.approx(target * (1 - math.exp(-2 * math.pi * 3e6 * h)), rel=1e-12)


def test_x_pole_is_in_hertz():
    # One time constant is 1/(2 pi f): the X state has covered 1 - 1/e of its step.
    # Read as rad/s, it would have covered 1 - exp(-2 pi).
    pole = 3e6
    loop = x_loop(x_pole1_hz=pole)
    state = expm(state_matrix(loop, dc=0.3) * (1 / (2 * math.pi * pole))) @ pole_state(7)
    assert state[6] / 0.3 == pytest.approx(1 - math.exp(-1), rel=1e-9)


@pytest.mark.parametrize("dc, amplitude", [(0.137, 0.0), (0.0, 0.3)])
def test_very_high_x_poles_equal_the_loop_without(dc, amplitude):
    # A 1-bit loop amplifies any difference once a bit flips, so the record is
    # short enough that a 100 GHz pole leaves every bit as it was.
    frequency = 53 * 6.4e6 / 65536
    plain = simulate(x_loop(), clocks=3000, amplitude=amplitude, frequency=frequency, dc=dc, settle=0)
    fast = simulate(x_loop(x_pole1_hz=1e11, x_pole2_hz=1e11), clocks=3000, amplitude=amplitude,
                    frequency=frequency, dc=dc, settle=0)
    assert np.array_equal(plain.bits, fast.bits)
    assert fast.v1_peak == pytest.approx(plain.v1_peak, rel=1e-4)
    assert fast.v2_peak == pytest.approx(plain.v2_peak, rel=1e-4)


def test_x_pole_peaks_against_fine_steps():
    loop = x_loop(x_pole1_hz=2e6, x_pole2_hz=5e6)
    clocks, amplitude, frequency = 2000, 0.3, 53 * 6.4e6 / 65536
    run = simulate(loop, clocks=clocks, amplitude=amplitude, frequency=frequency, settle=0)

    v1, v2 = fine_peaks(loop, run, clocks, amplitude, frequency, 256, model.initial_state(loop))
    assert run.v1_peak == pytest.approx(v1, rel=2e-5)
    assert run.v2_peak == pytest.approx(v2, rel=2e-5)


def test_low_x_pole_delays_the_state():
    # The X pole lags V1 behind the pair current, so after a DAC edge V1 keeps its
    # old slope for a while: with the pole, V1 ends the clock higher when the DAC
    # has just turned negative.
    plain = x_loop()
    lagged = x_loop(x_pole1_hz=2e6)
    state = pole_state(7, 0.0, 0.0, 0.6)
    state[6] = 0.6
    after = expm(state_matrix(lagged) * PERIOD) @ state
    before = expm(state_matrix(plain) * PERIOD) @ start_state(dac=0.6)
    assert after[V1] > before[V1]


def test_command_prints_x_poles(capsys):
    model.main(["--clocks", "4096", "--x-poles", "20", "1e5,inf"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["X1", "MHz", "X2"]
    assert lines[2].split()[:2] == ["none", "none"]
    assert lines[3].split()[:2] == ["20", "20"]
    assert lines[4].split()[:2] == ["100000", "inf"]
    assert len(lines) == 5


@pytest.mark.parametrize("poles", ["0", "-2", "abc", "1,2,3", "1,", "nan"])
def test_command_refuses_bad_x_poles(poles, capsys):
    with pytest.raises(SystemExit):
        model.main(["--clocks", "4096", "--x-poles", poles])
