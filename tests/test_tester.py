import math

import pytest

from tobera.tester import (STEP, applied_frequency, choose_code, faults, read_figures, read_phases,
                           search_analysis, simulate)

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
