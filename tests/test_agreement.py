import math

import numpy as np
import pytest

from tobera.agreement import VREF, Window, agreement, worst

SCALE1 = 0.25                       # Gm1b T / C1
GAIN2 = 0.52                        # Gm2a T / C2, so k1 = 0.13
SCALE2 = 0.39                       # Gm2b T / C2, k2 = 3 k1


def ideal_loop(vin, clocks, v1=0.0, v2=0.0, dac=0):
    """Exact states of an ideal second-order loop, DAC retimed half a period after sampling.

    Returns the DAC state at each sampling edge (the first one given) and V1 there.
    Time is in periods; V1 is linear and V2 quadratic between edges.
    """
    def advance(v1, v2, level, span):
        slope1 = SCALE1 * (vin - level)
        v2 = v2 + span * (GAIN2 * v1 - SCALE2 * level) + GAIN2 * slope1 * span**2 / 2
        return v1 + span * slope1, v2

    states = [dac]
    v1_at_edges = [v1]
    for _ in range(clocks):
        decision = int(v2 > 0)
        v1, v2 = advance(v1, v2, VREF if dac else -VREF, 0.5)
        dac = decision
        v1, v2 = advance(v1, v2, VREF if dac else -VREF, 0.5)
        states.append(dac)
        v1_at_edges.append(v1)
    return np.array(states), np.array(v1_at_edges)


def window(states, v1, start, count):
    return Window(bits=states[start:start + count + 1], v1_start=v1[start], v1_end=v1[start + count])


@pytest.mark.parametrize("vin, ideal", [(0.3, 0.75), (-0.3, 0.25), (0.1, 0.5 + 0.1 / 1.2)])
def test_corrected_density_is_the_stationary_one(vin, ideal):
    states, v1 = ideal_loop(vin, 400)
    for start in (40, 57, 101):
        measured = window(states, v1, start, 256)
        assert measured.corrected_density(SCALE1) == pytest.approx(ideal, abs=1e-12)


def test_raw_windows_differ_where_corrected_agree():
    # Two runs from different states diverge at once, so their raw 256-clock densities
    # differ while both corrected densities are the ideal 0.75.
    first_states, first_v1 = ideal_loop(0.3, 300)
    second_states, second_v1 = ideal_loop(0.3, 300, v1=0.05, v2=-0.2, dac=1)
    first = window(first_states, first_v1, 30, 256)
    second = window(second_states, second_v1, 30, 256)
    result = agreement(first, second, SCALE1)
    assert abs(result.raw) > 1e-3
    assert result.corrected == pytest.approx(0.0, abs=1e-12)


def test_first_state_and_last_decision_count_half():
    measured = Window(bits=np.array([1, 0, 0, 0, 1]), v1_start=0.0, v1_end=0.0)
    assert measured.density == 0.25
    assert measured.corrected_density(SCALE1) == pytest.approx(0.25)
    flipped = Window(bits=np.array([0, 0, 0, 0, 1]), v1_start=0.0, v1_end=0.0)
    assert flipped.corrected_density(SCALE1) == pytest.approx(0.125)


def test_factor_of_two_and_swapped_sign_caught():
    # At 0.3 V the ideal loop settles into a pattern of four clocks, so V1 returns after
    # 256 of them; 0.1 V gives a window that ends with V1 elsewhere.
    ideal = 0.5 + 0.1 / 1.2
    states, v1 = ideal_loop(0.1, 400)
    measured = window(states, v1, 40, 256)
    assert not math.isclose(v1[40], v1[296], abs_tol=1e-2)
    for wrong in (measured.corrected_density(2 * SCALE1), measured.corrected_density(SCALE1 / 2),
                  Window(measured.bits, -measured.v1_start, -measured.v1_end).corrected_density(SCALE1)):
        assert abs(wrong - ideal) > 1e-4


def test_worst_keeps_sign_in_either_order():
    assert worst([0.004, -0.009]) == -0.009
    assert worst([-0.009, 0.004]) == -0.009
    assert worst([0.003, -0.001, 0.007]) == 0.007


@pytest.mark.parametrize("bits, v1_start, v1_end", [
    (np.array([1]), 0.0, 0.0),
    (np.array([0, 2, 1]), 0.0, 0.0),
    (np.array([0, 1, 1]), float("nan"), 0.0),
    (np.array([[0, 1], [1, 0]]), 0.0, 0.0),
])
def test_garbled_window_fails(bits, v1_start, v1_end):
    with pytest.raises(ValueError):
        Window(bits=bits, v1_start=v1_start, v1_end=v1_end)


def test_unequal_windows_and_bad_scale_fail():
    short = Window(bits=np.array([0, 1, 1]), v1_start=0.0, v1_end=0.0)
    longer = Window(bits=np.array([0, 1, 1, 0]), v1_start=0.0, v1_end=0.0)
    with pytest.raises(ValueError, match="windows"):
        agreement(short, longer, SCALE1)
    with pytest.raises(ValueError, match="positive"):
        short.corrected_density(0.0)
