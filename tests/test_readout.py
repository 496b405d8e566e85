import math

import numpy as np
import pytest

from tobera.readout import (ac_extra_phase, biquad_phase_deg, centred_pass, clock_source, expected_crossings, plan_edges,
                            read_crossings, read_readings, read_wrdata, readout_fo, transient_readings)

APPLIED = 356.56e3
TARGET = 368.3e3


def v2_bits(phases, phase_deg, offset_v=0.0, amplitude_v=0.27):
    v2 = amplitude_v * np.sin(np.radians(np.asarray(phases) + phase_deg)) + offset_v
    return (v2 > 0).astype(int)


def planned_phases(rising, falling, slide=7.0, frequency=APPLIED, periods=8):
    plan = plan_edges(frequency, 18, 3, periods, rising, falling, slide)
    counted = plan.times[(plan.times >= plan.counted_from) & (plan.times <= plan.counted_to)]
    return np.mod(360 * frequency * counted, 360)


def crossing_of_model(fo, q, extra_at_target, target):
    # Bisection on the phase at APPLIED for an unknown fo, independent of readout_fo.
    def phase(f_o):
        x = APPLIED / f_o
        return -math.degrees(math.atan2(x / q, 1 - x * x)) + extra_at_target * APPLIED / target
    return phase(fo)


# CROSSINGS
def test_known_phase_without_offset():
    rising, falling = expected_crossings(-91.0, 0.0, 0.27)
    phases = planned_phases(rising, falling)
    readout = read_crossings(phases, v2_bits(phases, -91.6))
    assert readout.phase_deg == pytest.approx(-91.6, abs=0.25)
    assert readout.error_bound_deg == pytest.approx(0.5, abs=1e-9)
    assert readout.offset_deg == pytest.approx(0.0, abs=readout.error_bound_deg)
    assert readout.readings == 144


def test_offset_is_removed_by_the_midpoint():
    # 60 mV on 0.27 V moves each crossing by 12.8 degrees, opposite ways.
    rising, falling = expected_crossings(-88.0, 0.06, 0.27)
    phases = planned_phases(rising, falling)
    with_offset = read_crossings(phases, v2_bits(phases, -88.3, offset_v=0.06))
    assert with_offset.phase_deg == pytest.approx(-88.3, abs=with_offset.error_bound_deg)
    assert with_offset.offset_deg == pytest.approx(math.degrees(math.asin(0.06 / 0.27)), abs=0.5)
    assert with_offset.rising.center_deg == pytest.approx(88.3 - 12.84, abs=0.5)
    assert with_offset.falling.center_deg == pytest.approx(268.3 + 12.84, abs=0.5)


def test_interleaved_grids_halve_the_step():
    # Phases 0.1 degree apart read at most a quarter of a degree off, as the midpoint
    # of grids a half step apart moves in half steps.
    rising, falling = expected_crossings(-90.0, 0.0, 0.27)
    phases = planned_phases(rising, falling)
    for true in np.arange(-91.0, -89.0, 0.1):
        assert read_crossings(phases, v2_bits(phases, true)).phase_deg == pytest.approx(true, abs=0.25 + 1e-9)


def test_offset_of_either_sign_reads_one_phase():
    phases = np.arange(0.0, 360.0, 0.25)
    readings = [read_crossings(phases, v2_bits(phases, -88.3, offset_v=offset), widest_bracket_deg=0.3)
                for offset in (0.06, 0.0, -0.06)]
    for readout in readings:
        assert readout.phase_deg == pytest.approx(-88.3, abs=0.125)
    assert readings[0].offset_deg == pytest.approx(-readings[2].offset_deg, abs=0.25)
    assert readings[0].offset_deg > 12


def test_negative_offset_and_uniform_readings():
    phases = np.arange(0.0, 360.0, 0.25)
    readout = read_crossings(phases, v2_bits(phases, -95.0, offset_v=-0.03), widest_bracket_deg=0.3)
    assert readout.phase_deg == pytest.approx(-95.0, abs=0.125)
    assert readout.offset_deg == pytest.approx(-math.degrees(math.asin(0.03 / 0.27)), abs=0.125)


def test_lead_and_lag_keep_their_sign():
    phases = np.arange(0.0, 360.0, 0.5)
    assert read_crossings(phases, v2_bits(phases, -80.0)).phase_deg == pytest.approx(-80.0, abs=0.25)
    assert read_crossings(phases, v2_bits(phases, -100.0)).phase_deg == pytest.approx(-100.0, abs=0.25)


def test_inverted_bits_read_opposite_phase_and_fail_the_fo():
    phases = np.arange(0.0, 360.0, 0.5)
    inverted = read_crossings(phases, 1 - v2_bits(phases, -90.0))
    assert inverted.phase_deg == pytest.approx(90.0, abs=0.25)
    with pytest.raises(ValueError, match="low-pass"):
        readout_fo(inverted.phase_deg, APPLIED, 0.88, -3.37, TARGET)


def test_order_of_readings_does_not_matter():
    phases = np.arange(0.0, 360.0, 0.5)
    bits = v2_bits(phases, -93.0, offset_v=0.02)
    forward = read_crossings(phases, bits)
    backward = read_crossings(phases[::-1] + 720.0, bits[::-1])
    assert backward.phase_deg == pytest.approx(forward.phase_deg, abs=1e-9)


def test_crossing_outside_the_slide_fails():
    rising, falling = expected_crossings(-90.0, 0.0, 0.27)
    phases = planned_phases(rising, falling)
    with pytest.raises(ValueError, match="degrees apart"):
        read_crossings(phases, v2_bits(phases, -96.0))


def test_non_monotonic_readings_fail():
    phases = np.arange(0.0, 360.0, 0.5)
    bits = v2_bits(phases, -90.0)
    bits[40] = 1 - bits[40]
    with pytest.raises(ValueError, match="not once each"):
        read_crossings(phases, bits)
    with pytest.raises(ValueError, match="disagree"):
        read_crossings([10.0, 10.0] + list(phases), [0, 1] + list(bits))


@pytest.mark.parametrize("phases, bits", [
    (np.arange(5.0), np.array([0, 0, 1, 1, 0])),
    (np.arange(0.0, 360.0, 10.0), np.full(36, 1)),
    (np.arange(0.0, 360.0, 10.0), np.arange(36) % 3),
    (np.append(np.arange(0.0, 350.0, 10.0), np.nan), np.arange(36) > 18),
    (np.arange(0.0, 360.0, 10.0), np.arange(35) > 18),
    (["a"] * 36, np.arange(36) > 18),
])
def test_short_garbled_or_flat_readings_fail(phases, bits):
    with pytest.raises(ValueError):
        read_crossings(phases, bits)


# FO FROM THE PHASE
def test_typical_part_reads_the_target():
    # APPLIED is where a part at TARGET with the typical extra phase crosses -90 degrees.
    extra = -3.37
    q = 0.88
    phase_at_target = biquad_phase_deg(APPLIED / TARGET, q) + extra * APPLIED / TARGET
    assert readout_fo(phase_at_target, APPLIED, q, extra, TARGET) == pytest.approx(TARGET, rel=1e-12)


def test_known_fo_errors_and_a_factor_of_two():
    q, extra = 0.88, -3.37
    errors = []
    for ratio in (1.01, 1.02, 0.98):
        phase = crossing_of_model(TARGET * ratio, q, extra, TARGET)
        fo = readout_fo(phase, APPLIED, q, extra, TARGET)
        assert fo == pytest.approx(TARGET * ratio, rel=1e-9)
        errors.append(fo / TARGET - 1)
    assert errors[1] / errors[0] == pytest.approx(2.0, rel=0.02)
    assert errors[2] == pytest.approx(-errors[1], rel=0.05)


def test_one_degree_moves_fo_by_about_one_over_two_q():
    base = readout_fo(-90.0, APPLIED, 0.88, 0.0, TARGET)
    leading = readout_fo(-89.0, APPLIED, 0.88, 0.0, TARGET)
    assert base == pytest.approx(APPLIED, rel=1e-12)
    assert leading / base - 1 == pytest.approx(math.radians(1) / (2 * 0.88), rel=0.02)
    doubled_q = readout_fo(-89.0, APPLIED, 1.76, 0.0, TARGET)
    assert (doubled_q / base - 1) / (leading / base - 1) == pytest.approx(0.5, rel=0.02)


def test_extra_phase_is_taken_out_with_its_sign():
    lag = readout_fo(-90.0, APPLIED, 0.88, -2.0, TARGET)
    lead = readout_fo(-90.0, APPLIED, 0.88, 2.0, TARGET)
    assert lag > APPLIED > lead


# EXTRA PHASE SEEN BY THE SEARCH
def test_ac_extra_phase_of_a_known_delay():
    # A biquad off target with a delay of -3 degrees at TARGET: the phase at APPLIED
    # gives the delay back, whatever fo and Q are.
    for fo, q in ((TARGET * 1.02, 0.88), (TARGET * 0.97, 1.2)):
        phase = crossing_of_model(fo, q, -3.0, TARGET)
        assert ac_extra_phase(phase, APPLIED, fo, q, TARGET) == pytest.approx(-3.0, abs=1e-9)


def test_ac_extra_phase_keeps_its_sign_and_scale():
    lag = ac_extra_phase(crossing_of_model(TARGET, 0.88, -6.0, TARGET), APPLIED, TARGET, 0.88, TARGET)
    lead = ac_extra_phase(crossing_of_model(TARGET, 0.88, 3.0, TARGET), APPLIED, TARGET, 0.88, TARGET)
    assert lag == pytest.approx(-6.0, abs=1e-9) and lead == pytest.approx(3.0, abs=1e-9)
    assert lag / lead == pytest.approx(-2.0, rel=1e-9)


def test_ac_extra_phase_and_readout_agree():
    # The readout takes out exactly what ac_extra_phase reads, so a part read with its
    # own extra phase gives its own fo.
    fo, q = TARGET * 1.015, 0.95
    phase = crossing_of_model(fo, q, -4.2, TARGET)
    extra = ac_extra_phase(phase, APPLIED, fo, q, TARGET)
    assert readout_fo(phase, APPLIED, q, extra, TARGET) == pytest.approx(fo, rel=1e-9)


def test_bad_extra_phase_inputs_fail():
    for arguments in ((float("nan"), APPLIED, TARGET, 0.88, TARGET), (-90.0, APPLIED, 0.0, 0.88, TARGET),
                      (-90.0, APPLIED, TARGET, -0.88, TARGET), (-90.0, 0.0, TARGET, 0.88, TARGET)):
        with pytest.raises(ValueError):
            ac_extra_phase(*arguments)


def test_bad_fo_inputs_fail():
    with pytest.raises(ValueError):
        readout_fo(-90.0, APPLIED, 0.0, 0.0, TARGET)
    with pytest.raises(ValueError):
        readout_fo(-90.0, -APPLIED, 0.88, 0.0, TARGET)
    with pytest.raises(ValueError):
        readout_fo(-181.0, APPLIED, 0.88, 0.0, TARGET)


# EDGE PLAN
def test_plan_places_edges_on_the_crossings():
    rising, falling = expected_crossings(-90.0, 0.05, 0.27)
    plan = plan_edges(APPLIED, 18, 3, 8, rising, falling, 7.0)
    counted = plan.times[(plan.times >= plan.counted_from) & (plan.times <= plan.counted_to)]
    assert len(counted) == 144
    phases = np.mod(360 * APPLIED * counted, 360)
    near_rising = phases[np.abs(phases - rising) < 5]
    near_falling = phases[np.abs(phases - falling) < 5]
    assert np.allclose(np.sort(near_rising), rising + np.linspace(-3.5, 3.5, 8), atol=1e-6)
    assert np.allclose(np.sort(near_falling), falling + 0.5 + np.linspace(-3.5, 3.5, 8), atol=1e-6)
    spacing = np.diff(plan.times) * 18 * APPLIED
    assert 0.9 < spacing.min() and spacing.max() < 1.1
    assert plan.times[-1] > plan.counted_to
    assert plan.counted_from == pytest.approx((3 * 360 + rising - 3.5) / (360 * APPLIED), rel=1e-12)


def test_clock_source_edges():
    plan = plan_edges(APPLIED, 18, 0, 2, 90.0, 270.0, 2.0)
    text = clock_source("vclk", "clksrc", plan, 1.8)
    assert text.startswith("vclk clksrc 0 pwl(")
    values = np.array([[float(token) for token in line.split()[1:]] for line in text.splitlines()[1:-1]])
    time, voltage = values[:, 0], values[:, 1]
    crossings = time[:-1][(voltage[:-1] < 0.9) & (voltage[1:] > 0.9)] + 0.5e-9
    assert np.allclose(crossings, plan.times, rtol=0, atol=1e-15)


# FILES
def test_tester_file(cases):
    phases, bits = read_readings(cases / "readout_tester.txt")
    readout = read_crossings(phases, bits)
    assert readout.phase_deg == pytest.approx(-91.6, abs=readout.error_bound_deg)
    assert readout.offset_deg == pytest.approx(math.degrees(math.asin(0.04 / 0.27)), abs=0.5)


@pytest.mark.parametrize("name", ["readout_garbled.txt", "readout_bit.txt", "readout_nan.txt", "readout_empty.txt",
                                  "readout_absent.txt"])
def test_bad_tester_files_fail(cases, name):
    with pytest.raises((ValueError, OSError)):
        read_readings(cases / name)


def test_transient_record(cases):
    # A 1 MHz clock on a 50 kHz sine, BIT high from the edge at 2 us to the one at 12 us.
    frequency = 50e3
    counted_from, counted_to = 1e-6, 19e-6
    phases, bits = read_wrdata(cases / "readout_wrdata.txt", 1.8, frequency, counted_from, counted_to)
    edges = np.arange(1, 20) * 1e-6
    assert np.allclose(phases, np.mod(360 * frequency * edges, 360), atol=1e-6)
    assert list(bits) == [int(2e-6 <= edge < 12e-6) for edge in edges]


def test_transient_record_needs_the_next_edge(cases):
    with pytest.raises(ValueError, match="next|after"):
        read_wrdata(cases / "readout_wrdata.txt", 1.8, 50e3, 1e-6, 20e-6)


def test_transient_threshold_follows_vdd():
    # BIT at 0.85 V is high against 1.62 V and low against 1.8 V.
    time = np.linspace(0, 12e-6, 12001)
    clock = np.where(np.mod(time, 1e-6) < 0.5e-6, 0.0, 1.6)
    bit = np.full_like(time, 0.85)
    _, low = transient_readings(time, clock, bit, 1.8, 50e3, 0.0, 10e-6)
    _, high = transient_readings(time, clock, bit, 1.62, 50e3, 0.0, 10e-6)
    assert not low.any() and high.all()


def test_second_pass_reads_a_flip_the_first_missed():
    # A comparator offset of 40 mV on 0.27 V, not in the prediction, moves each
    # crossing 8.6 degrees outside the first slide.
    predicted = expected_crossings(-90.0, 0.0, 0.27)
    first = planned_phases(*predicted)
    bits = v2_bits(first, -90.4, offset_v=0.04)
    with pytest.raises(ValueError, match="degrees apart"):
        read_crossings(first, bits)
    coarse = read_crossings(first, bits, widest_bracket_deg=math.inf)
    rising, falling, slide = centred_pass(coarse, 7.0, 8, 1.0)
    assert slide == pytest.approx(max(coarse.rising.width_deg, coarse.falling.width_deg) + 1.0)
    second = planned_phases(rising, falling, slide)
    readout = read_crossings(second, v2_bits(second, -90.4, offset_v=0.04), widest_bracket_deg=2.5 * slide / 7)
    step = slide / 7
    assert readout.error_bound_deg == pytest.approx(step / 2, rel=1e-6)
    assert readout.phase_deg == pytest.approx(-90.4, abs=step / 2)
    assert readout.offset_deg == pytest.approx(math.degrees(math.asin(0.04 / 0.27)), abs=step)


def test_second_pass_keeps_a_narrow_slide():
    phases = np.arange(0.0, 360.0, 0.5)
    coarse = read_crossings(phases, v2_bits(phases, -90.0))
    rising, falling, slide = centred_pass(coarse, 7.0, 8, 1.0)
    assert slide == 7.0
    assert rising == pytest.approx(coarse.rising.center_deg)
    assert falling == pytest.approx(coarse.falling.center_deg - 0.5)
