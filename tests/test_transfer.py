import math
import re
import shutil

import numpy as np
import pytest

from tobera.transfer import (CODES, LEVELS, Sweep, Transfer, analyse, gain_spread, main, natural_spline,
                             ones_density, read_sweep, sine_transfer, sweep_path, transfer, worst_hd3)

G = 40e-6                           # as in transfer_make_cases.py
PAIR_B = 20e-6
K = 0.014
K_STRONG = 0.05


def cubic_hd3_dbc(cubic, amplitude):
    return 20 * math.log10((cubic * amplitude**3 / 4) / (amplitude + 3 * cubic * amplitude**3 / 4))


def cubic_gain_pct(slope, cubic, amplitude, full_scale):
    """p(v) = 1/2 + slope (v + cubic v^3) against the ideal slope 1/(2 full_scale)."""
    return 100 * (slope * (1 + 3 * cubic * amplitude**2 / 4) * 2 * full_scale - 1)


@pytest.fixture
def cubic(cases):
    return read_sweep(cases / "transfer_cubic_plus.txt"), read_sweep(cases / "transfer_cubic_minus.txt")


# KNOWN TRANSFERS
def test_known_cubic(cubic):
    plus, minus = cubic
    assert plus.vrefp == pytest.approx(1.2, abs=1e-12)
    assert plus.vrefn == pytest.approx(0.6, abs=1e-12)
    result = transfer(plus, minus)
    assert result.hd3_dbc == pytest.approx(cubic_hd3_dbc(K, 0.3), abs=0.5)
    assert result.gain_pct == pytest.approx(cubic_gain_pct(G / (2 * PAIR_B), K, 0.3, 0.6), abs=0.01)
    assert result.gain_pct == pytest.approx(20.11, abs=0.01)


def test_density_of_the_cubic(cubic):
    plus, minus = cubic
    expected = 0.5 + G * (plus.input + K * plus.input**3) / (2 * PAIR_B)
    assert np.allclose(ones_density(plus, minus), expected, rtol=0, atol=1e-9)


def test_cubic_near_minus_100_dbc():
    voltage = np.linspace(-0.6, 0.6, 121)
    cubic = 4.4e-4
    density = 0.5 + (voltage + cubic * voltage**3) / 1.2
    result = sine_transfer(voltage, density, 1.2, 0.6)
    assert result.hd3_dbc == pytest.approx(cubic_hd3_dbc(cubic, 0.3), abs=0.5)
    assert -101 < result.hd3_dbc < -99
    assert result.gain_pct == pytest.approx(cubic_gain_pct(1 / 1.2, cubic, 0.3, 0.6), abs=1e-3)


def test_linear_transfer_has_no_hd3():
    voltage = np.linspace(-0.6, 0.6, 121)
    result = sine_transfer(voltage, 0.5 + voltage / 1.2, 1.2, 0.6)
    assert result.gain_pct == pytest.approx(0, abs=1e-9)
    assert result.hd3_dbc < -200


# SCALE AND SIGN
def test_swapped_dac_levels(cubic):
    plus, minus = cubic
    with pytest.raises(ValueError, match="swapped"):
        transfer(minus, plus)


def test_pair_b_current_doubled_halves_the_gain(cubic):
    plus, minus = cubic
    stronger = transfer(Sweep(plus.input, plus.current - PAIR_B, plus.vrefp, plus.vrefn),
                        Sweep(minus.input, minus.current + PAIR_B, minus.vrefp, minus.vrefn))
    assert stronger.gain_pct == pytest.approx(cubic_gain_pct(G / (4 * PAIR_B), K, 0.3, 0.6), abs=0.01)
    assert stronger.gain_pct == pytest.approx(-39.94, abs=0.01)
    assert stronger.hd3_dbc == pytest.approx(cubic_hd3_dbc(K, 0.3), abs=0.5)


def test_common_current_scale_cancels(cubic):
    plus, minus = cubic
    scaled = transfer(Sweep(plus.input, 2 * plus.current, plus.vrefp, plus.vrefn),
                      Sweep(minus.input, 2 * minus.current, minus.vrefp, minus.vrefn))
    result = transfer(plus, minus)
    assert scaled.gain_pct == pytest.approx(result.gain_pct, abs=1e-9)
    assert scaled.hd3_dbc == pytest.approx(result.hd3_dbc, abs=1e-6)


def test_full_scale_follows_the_references():
    voltage = np.linspace(-1.0, 1.0, 201)
    density = 0.5 + (voltage + K * voltage**3) / 2.4

    wide = sine_transfer(voltage, density, 1.5, 0.3)
    assert wide.hd3_dbc == pytest.approx(cubic_hd3_dbc(K, 0.6), abs=0.5)
    assert wide.gain_pct == pytest.approx(cubic_gain_pct(1 / 2.4, K, 0.6, 1.2), abs=0.01)

    narrow = sine_transfer(voltage, density, 1.2, 0.6)
    assert narrow.hd3_dbc == pytest.approx(cubic_hd3_dbc(K, 0.3), abs=0.5)
    assert narrow.gain_pct == pytest.approx(-49.95, abs=0.01)
    assert wide.hd3_dbc - narrow.hd3_dbc == pytest.approx(12.0, abs=0.5)


def test_overload_under_the_sine(cubic):
    plus, minus = cubic
    doubled = Sweep(plus.input, plus.current + G * plus.input, plus.vrefp, plus.vrefn)
    with pytest.raises(ValueError, match="outside 0 to 1"):
        transfer(doubled, Sweep(minus.input, minus.current + G * minus.input, minus.vrefp, minus.vrefn))


# SWEEP COVERAGE
def test_coarse_sweep():
    voltage = np.linspace(-0.6, 0.6, 61)
    with pytest.raises(ValueError, match="at least"):
        sine_transfer(voltage, 0.5 + voltage / 1.2, 1.2, 0.6)


def test_sweep_ends_at_the_sine_peak():
    voltage = np.linspace(-0.3, 0.3, 121)
    with pytest.raises(ValueError, match="does not reach"):
        sine_transfer(voltage, 0.5 + voltage / 1.2, 1.2, 0.6)


def test_equal_currents_under_the_sine(cubic):
    plus, _ = cubic
    with pytest.raises(ValueError, match="equal currents"):
        transfer(plus, plus)


def test_states_on_different_inputs(cubic):
    plus, minus = cubic
    with pytest.raises(ValueError, match="different inputs"):
        ones_density(plus, Sweep(minus.input + 1e-3, minus.current, minus.vrefp, minus.vrefn))


def test_states_with_different_references(cubic):
    plus, minus = cubic
    with pytest.raises(ValueError, match="different references"):
        ones_density(plus, Sweep(minus.input, minus.current, minus.vrefp + 0.01, minus.vrefn))


def test_spline_through_its_points():
    x = np.linspace(-1, 1, 21)
    y = np.sin(x)
    spline = natural_spline(x, y)
    assert np.allclose(spline(x), y, rtol=0, atol=1e-12)
    assert spline(0.05) == pytest.approx(math.sin(0.05), abs=1e-5)
    with pytest.raises(ValueError, match="outside"):
        spline(1.01)


# READER
def test_missing_file(cases):
    with pytest.raises(FileNotFoundError):
        read_sweep(cases / "transfer_no_such_run.txt")


def test_garbled_current(cases):
    with pytest.raises(ValueError, match="not numeric"):
        read_sweep(cases / "transfer_garbled.txt")


def test_short_line(cases):
    with pytest.raises(ValueError, match="5 columns, expected 6"):
        read_sweep(cases / "transfer_columns.txt")


def test_reference_step(cases):
    with pytest.raises(ValueError, match="reference moves"):
        read_sweep(cases / "transfer_reference_step.txt")


# WORST CASES
def results_with(values):
    return {(level, code): Transfer(gain_pct=gain, hd3_dbc=hd3)
            for (level, code), (gain, hd3) in values.items()}


def test_worst_hd3_at_code_31():
    results = results_with({("low", 0): (20, -50), ("mid", 0): (0, -80), ("high", 0): (-15, -90),
                            ("low", 31): (22, -48), ("mid", 31): (0, -75), ("high", 31): (-14, -85)})
    assert worst_hd3(results) == -75


def test_worst_hd3_at_code_0():
    results = results_with({("low", 0): (20, -48), ("mid", 0): (0, -75), ("high", 0): (-15, -85),
                            ("low", 31): (22, -50), ("mid", 31): (0, -80), ("high", 31): (-14, -90)})
    assert worst_hd3(results) == -75


def test_gain_spread_at_code_31():
    results = results_with({("low", 0): (10, -80), ("mid", 0): (-5, -80), ("high", 0): (0, -80),
                            ("low", 31): (3, -80), ("mid", 31): (1, -80), ("high", 31): (-20, -80)})
    assert gain_spread(results) == pytest.approx(23, abs=1e-12)


def test_gain_spread_at_code_0():
    results = results_with({("low", 0): (3, -80), ("mid", 0): (1, -80), ("high", 0): (-20, -80),
                            ("low", 31): (10, -80), ("mid", 31): (-5, -80), ("high", 31): (0, -80)})
    assert gain_spread(results) == pytest.approx(23, abs=1e-12)


# RUN FOLDER
def fill_run(folder, cases, strong):
    for code in CODES:
        for level in LEVELS:
            name = "strong" if (level, code) == strong else "cubic"
            for state in ("plus", "minus"):
                shutil.copy(cases / f"transfer_{name}_{state}.txt", sweep_path(folder, code, level, state))


@pytest.mark.parametrize("strong", [("mid", 0), ("mid", 31)])
def test_headline_from_a_run(tmp_path, cases, strong, monkeypatch, capsys):
    fill_run(tmp_path, cases, strong)
    results = analyse(tmp_path)
    assert results[strong].hd3_dbc == pytest.approx(cubic_hd3_dbc(K_STRONG, 0.3), abs=0.5)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, flags=re.MULTILINE))
    assert len(printed) == 2 * len(CODES) * len(LEVELS) + 2
    assert float(printed["hd3_dbc"]) == pytest.approx(cubic_hd3_dbc(K_STRONG, 0.3), abs=0.5)
    assert float(printed[f"hd3_dbc_{strong[0]}_code{strong[1]}"]) == pytest.approx(float(printed["hd3_dbc"]))
    spread = cubic_gain_pct(G / (2 * PAIR_B), K_STRONG, 0.3, 0.6) - cubic_gain_pct(G / (2 * PAIR_B), K, 0.3, 0.6)
    assert float(printed["gain_spread_pct"]) == pytest.approx(spread, abs=0.01)


def test_strong_cubic_only_off_mid_supply(tmp_path, cases):
    fill_run(tmp_path, cases, ("low", 31))
    assert worst_hd3(analyse(tmp_path)) == pytest.approx(cubic_hd3_dbc(K, 0.3), abs=0.5)


def test_run_missing_a_file(tmp_path, cases):
    fill_run(tmp_path, cases, ("mid", 0))
    sweep_path(tmp_path, 31, "high", "minus").unlink()
    with pytest.raises(FileNotFoundError):
        analyse(tmp_path)
