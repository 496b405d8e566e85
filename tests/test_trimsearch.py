import math

import numpy as np
import pytest

from tobera.trimsearch import compression_fo_error_percent, compression_percent, fo_error_percent, search_code

STEP = 0.03
GEOMETRIC = [250e3 * (1 + STEP)**code for code in range(32)]
LINEAR = [250e3 * (1 + STEP * code) for code in range(32)]


def answers(table):
    def lower(code, frequency):
        assert 0 <= code <= 31
        return table[code] < frequency
    return lower


def run(target, table=GEOMETRIC):
    return search_code(answers(table), target, STEP)


# ROUNDING
def test_decisions_msb_first():
    target = GEOMETRIC[10] * 1.01
    result = run(target)
    assert result.code == 10
    assert [d.code for d in result.decisions] == [16, 8, 12, 10, 11, 11]
    assert [d.lower for d in result.decisions] == [False, True, False, True, False, False]
    assert [d.frequency for d in result.decisions[:5]] == [target] * 5
    assert result.decisions[5].frequency == pytest.approx(target * 1.015, rel=1e-15)


def test_lower_code_is_nearer():
    # 1% above code 10 and 2% below code 11
    assert run(GEOMETRIC[10] * 1.01).code == 10


def test_upper_code_is_nearer():
    # 2% above code 10 and 1% below code 11
    assert run(GEOMETRIC[10] * 1.02).code == 11


def test_target_on_a_code():
    # fo at code 10 is not below the target, so the five decisions stop at 9.
    result = run(GEOMETRIC[10])
    assert result.code == 10
    assert [d.code for d in result.decisions] == [16, 8, 12, 10, 9, 10]
    assert [d.lower for d in result.decisions] == [False, True, False, False, True, True]


def test_target_exactly_between_codes():
    # Both codes are 1.478% away and the sixth decision keeps the upper one.
    result = run((GEOMETRIC[20] + GEOMETRIC[21]) / 2)
    assert result.code == 21
    assert result.decisions[5].lower


# ENDS OF RANGE
def test_below_code_zero():
    result = run(GEOMETRIC[0] * 0.9)
    assert result.code == 0
    assert len(result.decisions) == 6
    assert not any(d.lower for d in result.decisions)


def test_just_above_code_zero():
    assert run(GEOMETRIC[0] * 1.005).code == 0


def test_above_top_code():
    result = run(GEOMETRIC[31] * 1.1)
    assert result.code == 31
    assert len(result.decisions) == 5
    assert all(d.lower for d in result.decisions)


def test_nearer_to_top_code():
    result = run(GEOMETRIC[30] * 1.025)
    assert result.code == 31
    assert result.decisions[5].code == 31


def test_linear_table_stays_within_half_step():
    # The relative step of a linear table falls from 3% to 1.6%, so the sixth
    # decision does not always keep the nearer code, but the error stays within half a step.
    for target in np.linspace(LINEAR[0], LINEAR[31], 997):
        code = run(target, LINEAR).code
        assert abs(fo_error_percent(LINEAR[code], target)) <= 100 * STEP / 2 + 1e-9


# ERROR HELPER
def test_error_percent_sign():
    assert fo_error_percent(1.03e6, 1e6) == pytest.approx(3.0, rel=1e-12)
    assert fo_error_percent(0.97e6, 1e6) == pytest.approx(-3.0, rel=1e-12)


# BAD INPUT
def test_answer_not_a_sign():
    with pytest.raises(TypeError):
        search_code(lambda code, frequency: None, 300e3, STEP)


def test_numpy_bool_is_a_sign():
    table = np.array(GEOMETRIC)
    assert search_code(lambda code, frequency: table[code] < frequency, GEOMETRIC[10] * 1.01, STEP).code == 10


def test_bad_step_and_target():
    with pytest.raises(ValueError):
        search_code(answers(GEOMETRIC), 300e3, 0.0)
    with pytest.raises(ValueError):
        search_code(answers(GEOMETRIC), -300e3, STEP)
    with pytest.raises(ValueError):
        fo_error_percent(300e3, 0.0)


# PAIR B COMPRESSION
def currents(gm_small, gm_step, offset=0.0):
    # per DAC state: small-signal positive and negative, then full step positive and negative
    return (offset + gm_small * 0.01, offset - gm_small * 0.01,
            offset + gm_step * 0.6, offset - gm_step * 0.6)


def test_compression_of_known_gm():
    assert compression_percent(*currents(10e-6, 9.95e-6), 0.01, 0.6) == pytest.approx(0.5, rel=1e-9)


def test_compression_ignores_offset():
    compression = compression_percent(*currents(10e-6, 9.95e-6, offset=3e-8), 0.01, 0.6)
    assert compression == pytest.approx(0.5, rel=1e-9)


def test_compression_levels_in_order():
    with pytest.raises(ValueError):
        compression_percent(*currents(10e-6, 9.95e-6), 0.6, 0.01)
    with pytest.raises(ValueError):
        compression_percent(*currents(10e-6, 9.95e-6), 0.0, 0.6)


def test_compression_sign_mismatch():
    small_positive, small_negative, step_positive, step_negative = currents(10e-6, 9.95e-6)
    with pytest.raises(ValueError, match="sign"):
        compression_percent(small_positive, small_negative, step_negative, step_positive, 0.01, 0.6)


def test_compression_fo_error():
    # fo goes as the square root of Gm1b, so 2% less Gm is about 1% less fo.
    assert compression_fo_error_percent(0.59, 0.59) == 0.0
    assert compression_fo_error_percent(2.0, 0.0) == pytest.approx(100 * (math.sqrt(0.98) - 1), rel=1e-12)
    assert compression_fo_error_percent(0.0, 2.0) == pytest.approx(100 * (1 / math.sqrt(0.98) - 1), rel=1e-12)
    assert compression_fo_error_percent(0.0, 2.0) == pytest.approx(1.0153, abs=1e-4)


def test_compression_out_of_range():
    with pytest.raises(ValueError):
        compression_fo_error_percent(100.0, 0.5)
    with pytest.raises(ValueError):
        compression_fo_error_percent(0.5, -100.0)
