import math

import pytest

import numpy as np

from tobera.biquad import BiquadFit, lowpass
from tobera.readout import plan_edges
from tobera.tester import (APPLIED_HZ, STEP, applied_frequency, check_test_gates, choose_code, confirm_stimulus,
                           faults, fitted_phase, prediction_analysis, read_figures, read_phases, search_analysis,
                           simulate, v2_sine)

LOW = 300e3 * 1.03**10 * 1.025
HIGH = LOW * (1 + STEP / 2)


def crossing_of_model(fo, q, extra_phase_deg):
    # Bisection on the analytic phase, independent of tobera.biquad.
    def phase(f):
        x = f / fo
        return -math.degrees(math.atan2(x / q, 1 - x * x)) + extra_phase_deg * f / fo + 90

    low, high = fo / 2, fo * 2
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) > 0 else (low, middle)
    return middle


# APPLIED FREQUENCY
def test_no_extra_phase_applies_the_target():
    assert applied_frequency(368e3, 0.84, 0.0) == pytest.approx(368e3, rel=1e-7)


def test_lag_lowers_and_lead_raises():
    # One degree at Q = 0.5 moves the crossing by about 1.7%.
    lag = applied_frequency(400e3, 0.5, -1.0)
    lead = applied_frequency(400e3, 0.5, 1.0)
    assert lag == pytest.approx(crossing_of_model(400e3, 0.5, -1.0), rel=1e-6)
    assert lead == pytest.approx(crossing_of_model(400e3, 0.5, 1.0), rel=1e-6)
    assert lag == pytest.approx(400e3 * 0.983, rel=2e-3)
    assert lead == pytest.approx(400e3 * 1.0175, rel=2e-3)


def test_shift_halves_with_twice_the_q():
    shift_low_q = applied_frequency(400e3, 0.42, 2.78) / 400e3 - 1
    shift_high_q = applied_frequency(400e3, 0.84, 2.78) / 400e3 - 1
    assert shift_high_q == pytest.approx(crossing_of_model(400e3, 0.84, 2.78) / 400e3 - 1, rel=1e-4)
    assert shift_high_q / shift_low_q == pytest.approx(0.5, abs=0.05)


def test_bad_target_or_q():
    with pytest.raises(ValueError):
        applied_frequency(0.0, 0.84, 1.0)
    with pytest.raises(ValueError):
        applied_frequency(368e3, -0.84, 1.0)


# PHASE LINES
def test_phases_of_every_code(cases):
    phases = read_phases((cases / "trimsearch_search.log").read_text())
    assert sorted(phases) == list(range(32))
    low, high = phases[10]
    assert low == pytest.approx(-90 - 60 * math.log(1.025), abs=1e-4)
    assert high < low


def test_search_on_phase_lines(cases):
    # Code 10 crosses 2.5% below the applied frequency and code 11 0.5% above,
    # which is within half a step, so the sixth decision keeps 11.
    result = choose_code(read_phases((cases / "trimsearch_search.log").read_text()), LOW, HIGH)
    assert result.code == 11
    assert [d.code for d in result.decisions] == [16, 8, 12, 10, 11, 11]
    assert [d.lower for d in result.decisions] == [False, True, False, True, False, True]


def test_frequency_not_read(cases):
    phases = read_phases((cases / "trimsearch_search.log").read_text())
    with pytest.raises(ValueError, match="no phase"):
        choose_code(phases, LOW, HIGH * 1.01)


@pytest.mark.parametrize("name, message", [("trimsearch_search_garbled.log", "garbled"),
                                           ("trimsearch_search_short.log", "none for codes"),
                                           ("trimsearch_search_twice.log", "two phase lines"),
                                           ("trimsearch_search_nan.log", "non-finite")])
def test_bad_phase_lines(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_phases((cases / name).read_text())


def test_search_deck_sets_each_code():
    lines = search_analysis(LOW, HIGH).splitlines()
    code_21 = lines[lines.index('echo "phase 20 $&phaselow $&phasehigh"') + 1:][:5]
    # 21 is 10101 in binary, TRIM0 first
    assert code_21 == ["alter @vtr0[dc] = 1.8", "alter @vtr1[dc] = 0", "alter @vtr2[dc] = 1.8",
                       "alter @vtr3[dc] = 0", "alter @vtr4[dc] = 1.8"]


# FIGURES
NAMES = ("power_uw", "v1_peak_v", "v2_peak_v", "mln_min_ua")


def test_figures(cases):
    figures = read_figures((cases / "dctrim_dc.log").read_text(), NAMES)
    assert figures == {"power_uw": 199.123, "v1_peak_v": 0.345012, "v2_peak_v": 0.735118,
                       "mln_min_ua": 0.0251}
    assert not faults((cases / "dctrim_dc.log").read_text())


def test_missing_figure(cases):
    with pytest.raises(ValueError, match="mln_min_ua"):
        read_figures((cases / "dctrim_dc_missing.log").read_text(), NAMES)


def test_failed_measure(cases):
    text = (cases / "dctrim_dc_failed.log").read_text()
    assert faults(text) == [" meas tran v1a max v1dev from=7.5e-06 to=4.75e-05 failed!"]
    with pytest.raises(ValueError, match="garbled"):
        read_figures(text, NAMES)


def test_figure_printed_twice(cases):
    with pytest.raises(ValueError, match="twice"):
        read_figures((cases / "dctrim_dc_twice.log").read_text(), NAMES)


# NGSPICE
def test_simulate_returns_the_log(cases, tmp_path):
    text = simulate(tmp_path, "divider", (cases / "dctrim_divider.sp").read_text())
    assert read_figures(text, ["ratio"])["ratio"] == pytest.approx(0.75, rel=1e-9)
    assert (tmp_path / "divider.log").read_text() == text


def test_simulate_fails_on_an_error(cases, tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        simulate(tmp_path, "failing", (cases / "dctrim_failing.sp").read_text())


# CONFIRMING TRANSIENT
def test_fitted_phase_includes_the_delay():
    fit = BiquadFit(fo=370e3, q=0.88, gain=1.0, residual=0.0, iterations=1, delay=1e-9)
    plain = math.degrees(np.angle(lowpass(APPLIED_HZ, 370e3, 0.88, 1.0)))
    assert fitted_phase(fit) == pytest.approx(plain - 360 * APPLIED_HZ * 1e-9, abs=1e-9)
    assert fitted_phase(fit, 370e3) == pytest.approx(-90 - 360 * 370e3 * 1e-9, abs=1e-9)


def test_v2_sine_on_uneven_points():
    time = np.sort(np.random.default_rng(7).uniform(0, 4 / APPLIED_HZ, 4000))
    v2 = 0.27 * np.sin(2 * math.pi * APPLIED_HZ * time - math.radians(89.5)) + 0.012
    phase, mean = v2_sine(time, v2, APPLIED_HZ, 1 / APPLIED_HZ, 4 / APPLIED_HZ)
    assert phase == pytest.approx(-89.5, abs=1e-6)
    assert mean == pytest.approx(0.012, abs=1e-9)
    inverted, _ = v2_sine(time, -v2, APPLIED_HZ, 1 / APPLIED_HZ, 4 / APPLIED_HZ)
    assert inverted == pytest.approx(90.5, abs=1e-6)
    with pytest.raises(ValueError):
        v2_sine(time, v2, APPLIED_HZ, 5 / APPLIED_HZ, 6 / APPLIED_HZ)


def test_test_gates_must_hold_through_the_count():
    time = np.linspace(0, 10e-6, 1001)
    gate = np.where(time > 2e-6, 1.8, 0.0)
    open_select = np.zeros_like(time)
    check_test_gates(time, gate, (open_select, open_select), 1.8, 3e-6)
    with pytest.raises(ValueError, match="test gates"):
        check_test_gates(time, gate, (open_select, open_select), 1.8, 2e-6)
    closed_select = np.where(time > 9e-6, 1.8, 0.0)
    with pytest.raises(ValueError, match="select"):
        check_test_gates(time, gate, (open_select, closed_select), 1.8, 3e-6)


def test_test_gates_must_hold_through_a_paused_settling():
    time = np.linspace(0, 10e-6, 1001)
    gate = np.where((time > 1e-6) & ((time < 4e-6) | (time > 5e-6)), 1.8, 0.0)
    open_select = np.zeros_like(time)
    check_test_gates(time, gate, (open_select, open_select), 1.8, 8e-6)
    check_test_gates(time, gate, (open_select, open_select), 1.8, 8e-6, closed_from=5.5e-6)
    with pytest.raises(ValueError, match="test gates"):
        check_test_gates(time, gate, (open_select, open_select), 1.8, 8e-6, closed_from=1.5e-6)


def test_prediction_reads_the_applied_frequency():
    lines = prediction_analysis().splitlines()
    assert lines[0] == "op"
    sweep = next(line for line in lines if line.startswith("ac lin 3"))
    assert float(sweep.split()[3]) == pytest.approx(APPLIED_HZ, rel=1e-9)
    assert "let phaseapplied = phase[0]" in lines


def test_stimulus_holds_code_and_clock():
    plan = plan_edges(APPLIED_HZ, 18, 1, 2, 90.0, 270.0, 2.0)
    text = confirm_stimulus(plan, 18, 1.8)
    assert ".param code=18" in text.splitlines()
    assert "vclk clksrc 0 pwl(" in text
    tstop = float(next(line for line in text.splitlines() if line.startswith(".csparam tstop")).split("=")[1])
    assert tstop > plan.times[-1]
