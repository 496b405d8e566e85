import math
import subprocess
from dataclasses import fields, replace

import numpy as np
import pytest

from tobera import loop, model, spectrum

CLOCKS = 2**16
TONE_BIN = loop.tone_bin(CLOCKS)
TONE_HZ = TONE_BIN * loop.CLOCK / CLOCKS
SNR_AT_1MV = 20 * math.log10(0.3 / math.sqrt(2) / 1e-3)     # -6 dBFS against 1 mVrms in band
BAND_WIDTH = loop.BAND - loop.CLOCK / CLOCKS
NOISE_SEED_WHITE = 101
NOISE_SEED_FLICKER = 202


@pytest.fixture(scope="module")
def built():
    if not model.BINARY.is_file():
        pytest.fail(f"no model binary {model.BINARY}: run make model before the tests")
    return model.BINARY


# PLUSARGS
# Curves through polynomials of distinct coefficients, on knots of 0.1 V steps
def polynomial_curve(*coefficients):
    knots = np.linspace(-0.6, 0.6, 13)
    return model.Curve.spline(knots, np.polynomial.polynomial.polyval(knots, coefficients))


def distinct_parameters():
    return model.Parameters(
        int1_plus=polynomial_curve(-1.1e-5, 3.1e-5, 2e-7, -4e-6, 5e-8, 6e-7),
        int1_minus=polynomial_curve(1.2e-5, 3.3e-5, -1e-7, -3e-6, 7e-8, 8e-7),
        int2_plus=polynomial_curve(-2.2e-6, 5.5e-6, 0, 0, 0, 1e-9),
        int2_minus=polynomial_curve(2.3e-6, 5.7e-6, 0, 0, 0, -1e-9),
        c1_f=7.7e-12, c2_f=1.23e-12, gout1_s=3e-9, gout2_s=4e-9, xpole1_hz=12.5e6, xpole2_hz=31e6,
        xzero1_hz=95e6, xzero2_hz=140e6,
        cmp_delay_ns=2.5, cmp_offset_v=1.5e-3, cmp_hysteresis_v=2e-4, noise_white_v2hz=1e-15,
        noise_flicker_v2=2e-10, dac_delay_ns=1.25, substeps=48, code=18)


def test_plusargs_name_every_field():
    parameters = distinct_parameters()
    arguments = parameters.plusargs()
    names = [argument[1:].split("=")[0] for argument in arguments]
    assert len(names) == len(set(names))
    for item in fields(model.Parameters):
        assert any(name == item.name or name.startswith(item.name + "_") for name in names), item.name
    assert "+int1_plus_knots=13" in arguments
    assert f"+int1_minus_d2_6={parameters.int1_minus.curvatures[6]!r}" in arguments
    assert "+int2_plus_v_12=0.6" in arguments
    assert "+c1_f=7.7e-12" in arguments
    assert "+code=18" in arguments


def test_plusargs_round_trip(built, tmp_path):
    parameters = distinct_parameters()
    record = model.simulate(tmp_path, "echo", parameters, 8, noise_seed=7, settle=0)
    echoed = record.echoed
    for argument in parameters.plusargs():
        name, value = argument[1:].split("=")
        if name == "code":
            continue
        assert echoed[name] == pytest.approx(float(value), rel=1e-12, abs=0), name
    assert echoed["noise_seed"] == 7
    assert echoed["trim"] == 18


def test_noise_off_without_seed(built, tmp_path):
    record = model.simulate(tmp_path, "quiet", distinct_parameters(), 8, settle=0)
    assert record.echoed["noise_white_v2hz"] == 0
    assert record.echoed["noise_flicker_v2"] == 0


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        replace(model.ideal_parameters(), c1_f=0.0)
    with pytest.raises(ValueError):
        replace(model.ideal_parameters(), int1_plus=(-1e-5, 1.6e-5))
    with pytest.raises(ValueError):
        replace(model.ideal_parameters(), xpole1_hz=math.nan)
    with pytest.raises(ValueError):
        replace(model.ideal_parameters(), xzero2_hz=-1e6)


@pytest.mark.parametrize("argument", ["+xzero1_hz=-1e6", "+xzero2_hz=-1e6", "+xpole2_hz=-1e6", "+xpole1_hz=nan"])
def test_model_rejects_a_bad_x_element(built, tmp_path, argument):
    result = subprocess.run([str(built), f"+record={tmp_path / 'bad.txt'}", "+clocks=4", argument],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "X poles" in result.stdout + result.stderr


# INT1 CURVES
# With the DAC state held through the first clock and no Gout or X element, V1 moves by
# T i(v) / C1, so each run reads one curve at one input. The curves are splines through
# a smooth function on the sweep's grid; +/-0.7 V lie beyond the end knots.
SWEEP = np.linspace(-0.6, 0.6, 121)
SPLINE_TOLERANCE = 1e-5             # of the current's span over the sweep


def smooth_current(voltage, offset):
    return 6e-6 * np.tanh(voltage / 0.3) + 3e-6 * voltage**2 + offset


@pytest.mark.parametrize("dac, vin", [(1, 0.125), (1, -0.333), (-1, 0.0451), (-1, 0.7), (1, -0.7)])
def test_model_reads_int1_curve(built, tmp_path, dac, vin):
    offset = -6e-6 * dac
    curve = model.Curve.spline(SWEEP, smooth_current(SWEEP, offset))
    other = model.Curve.spline(SWEEP, smooth_current(SWEEP, -offset))
    plus, minus = (curve, other) if dac > 0 else (other, curve)
    parameters = replace(model.ideal_parameters(), int1_plus=plus, int1_minus=minus)
    record = model.simulate(tmp_path, "curve", parameters, 2, dc=vin, start=(0.0, 0.1 * dac, dac))
    assert record.bits[0] == (dac > 0)                      # the DAC state holds through the clock
    current = (record.v1[1] - record.v1[0]) * parameters.c1_f / parameters.period
    span = np.ptp(smooth_current(SWEEP, offset))
    assert current == pytest.approx(float(curve(vin)), abs=1e-7 * span)
    if abs(vin) < 0.6:
        assert current == pytest.approx(smooth_current(vin, offset), abs=SPLINE_TOLERANCE * span)


def test_model_takes_the_largest_knot_count(built, tmp_path):
    knots = np.linspace(-0.6, 0.6, model.MAX_KNOTS)
    curve = model.Curve.spline(knots, smooth_current(knots, -6e-6))
    record = model.simulate(tmp_path, "largest", replace(model.ideal_parameters(), int1_plus=curve), 2, settle=0)
    assert record.echoed["int1_plus_knots"] == model.MAX_KNOTS
    assert record.echoed[f"int1_plus_v_{model.MAX_KNOTS - 1}"] == 0.6


@pytest.mark.parametrize("arguments, message", [
    ([f"+int1_plus_knots={model.MAX_KNOTS + 1}"], f"2 to {model.MAX_KNOTS}"),
    (["+int1_plus_knots=1"], f"2 to {model.MAX_KNOTS}"),
    (["+int1_minus_knots=2", "+int1_minus_v_0=0.1", "+int1_minus_i_0=0", "+int1_minus_d2_0=0"], "no +int1_minus_v_1"),
    (["+int1_plus_knots=2", "+int1_plus_v_0=0.1", "+int1_plus_i_0=0", "+int1_plus_d2_0=0",
      "+int1_plus_v_1=0.1", "+int1_plus_i_1=0", "+int1_plus_d2_1=0"], "not increasing"),
    (["+int2_plus_knots=2", "+int2_plus_v_0=0", "+int2_plus_i_0=nan", "+int2_plus_d2_0=0",
      "+int2_plus_v_1=0.1", "+int2_plus_i_1=0", "+int2_plus_d2_1=0"], "not finite"),
])
def test_model_rejects_a_garbled_curve(built, tmp_path, arguments, message):
    result = subprocess.run([str(built), f"+record={tmp_path / 'bad.txt'}", "+clocks=4"] + arguments,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# X ELEMENTS
# A zero at its pole's frequency cancels it, so the loop runs as with neither.
def test_x_pole_and_zero_cancel(built, tmp_path):
    plain = replace(distinct_parameters(), xpole1_hz=0.0, xpole2_hz=0.0, xzero1_hz=0.0, xzero2_hz=0.0)
    both = replace(plain, xpole1_hz=12.5e6, xzero1_hz=12.5e6, xpole2_hz=31e6, xzero2_hz=31e6)
    start = (0.1, -0.2, 1)
    reference = model.simulate(tmp_path, "plain", plain, 300, start=start)
    record = model.simulate(tmp_path, "both", both, 300, start=start)
    assert np.array_equal(record.bits, reference.bits)
    assert record.v1 == pytest.approx(reference.v1, abs=1e-8)
    assert record.v2 == pytest.approx(reference.v2, abs=1e-8)


# A zero alone is the limit of a zero with a pole far above it, here 200 times, and it
# moves the states, which it starts at the start values.
def test_x_zero_alone(built, tmp_path):
    plain = replace(distinct_parameters(), xpole1_hz=0.0, xpole2_hz=0.0, xzero1_hz=0.0, xzero2_hz=0.0)
    zeros = replace(plain, xzero1_hz=5e6, xzero2_hz=10e6)
    far = replace(zeros, xpole1_hz=1e9, xpole2_hz=2e9)
    start = (0.1, -0.2, 1)
    reference = model.simulate(tmp_path, "plain", plain, 64, start=start)
    record = model.simulate(tmp_path, "zeros", zeros, 64, start=start)
    limit = model.simulate(tmp_path, "far", far, 64, start=start)
    assert (record.v1[0], record.v2[0]) == pytest.approx((0.1, -0.2), abs=1e-12)
    for name in ("v1", "v2"):
        moved = np.max(np.abs(getattr(record, name) - getattr(reference, name)))
        assert moved > 0.1
        assert np.max(np.abs(getattr(record, name) - getattr(limit, name))) < 0.02 * moved


def test_ideal_coefficients():
    parameters = model.ideal_parameters(0.13, 0.39, 0.3, 7.7e-12, 1.2e-12)
    assert parameters.k1 == pytest.approx(0.13, rel=1e-12)
    assert parameters.k2 == pytest.approx(0.39, rel=1e-12)
    assert parameters.scale1 == pytest.approx(0.3, rel=1e-12)
    same = model.ideal_like(replace(parameters, noise_white_v2hz=1e-15, xpole1_hz=5e6))
    assert (same.k1, same.k2, same.scale1) == pytest.approx((0.13, 0.39, 0.3), rel=1e-12)
    assert same.noise_white_v2hz == 0 and same.xpole1_hz == 0


# AGAINST THE LOOP STUDY
# tobera.loop solves the same ideal loop exactly, so the densities agree to a few
# counts in 4096 and the SQNR within 1 dB even once the bit streams part.
@pytest.mark.parametrize("dc", [0.3, -0.3, 0.1])
def test_ideal_density_against_loop(built, tmp_path, dc):
    reference = loop.simulate(loop.design_loop(), clocks=4096, dc=dc)
    record = model.simulate(tmp_path, "dc", model.ideal_parameters(), 4096, dc=dc)
    assert record.bits.mean() == pytest.approx(reference.bits.mean(), abs=0.001)
    assert record.bits.mean() == pytest.approx(0.5 + dc / 1.2, abs=0.002)


def test_ideal_sqnr_against_loop(built, tmp_path):
    reference = loop.simulate(loop.design_loop(), clocks=CLOCKS, amplitude=0.3, frequency=TONE_HZ)
    record = model.simulate(tmp_path, "tone", model.ideal_parameters(), CLOCKS, amplitude=0.3, frequency=TONE_HZ)
    expected = spectrum.analyse(0.3 * (2.0 * reference.bits - 1), tone_hz=TONE_HZ)
    found = spectrum.analyse(0.3 * record.levels, tone_hz=TONE_HZ)
    assert found.sndr_db == pytest.approx(expected.sndr_db, abs=1.0)
    assert found.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert record.v1_peak_v == pytest.approx(reference.v1_peak / 2, rel=0.02)
    assert record.v2_peak_v == pytest.approx(reference.v2_peak, rel=0.02)


# START STATE
@pytest.mark.parametrize("dac", [1, -1])
def test_start_state_honoured(built, tmp_path, dac):
    parameters = model.ideal_parameters()
    start = (0.05, -0.1 * dac, dac)
    record = model.simulate(tmp_path, f"start{dac}", parameters, 4, dc=0.2, start=start)
    assert record.v1[0] == pytest.approx(0.05, abs=1e-9)
    assert record.v2[0] == pytest.approx(-0.1 * dac, abs=1e-9)
    assert record.bits[0] == (dac < 0)

    # Over the first clock the start DAC level holds until T/2 + 1 ns, then the decision's.
    delay = 0.5 + loop.CLOCK_TO_Q / loop.PERIOD
    new = 1 if record.bits[0] else -1
    step = parameters.scale1 * (0.2 - parameters.vref * (dac * delay + new * (1 - delay)))
    assert record.v1[1] - record.v1[0] == pytest.approx(step, rel=1e-4)


def test_bad_start_fails(built, tmp_path):
    with pytest.raises(ValueError):
        model.simulate(tmp_path, "bad", model.ideal_parameters(), 4, start=(0.0, 0.0, 0))


# NOISE
# 1 mVrms of white noise from the first bin to 25 kHz, against which quantization is
# 30 dB lower, so the SNDR must read 20 log(212 mV / 1 mV) within 1 dB.
def test_white_noise_level(built, tmp_path):
    parameters = replace(model.ideal_parameters(), noise_white_v2hz=1e-6 / BAND_WIDTH)
    record = model.simulate(tmp_path, "white", parameters, CLOCKS, amplitude=0.3, frequency=TONE_HZ,
                            noise_seed=NOISE_SEED_WHITE)
    assert spectrum.analyse(0.3 * record.levels, tone_hz=TONE_HZ).sndr_db == pytest.approx(SNR_AT_1MV, abs=1.0)


# Flicker noise below the first bin leaks into the first bins through the window, so
# its level is read from bin 8 up, against K ln(256.5 / 7.5) less the tone's bins.
def test_flicker_noise_level(built, tmp_path):
    flicker = 1e-6 / math.log(loop.BAND * CLOCKS / loop.CLOCK)
    parameters = replace(model.ideal_parameters(), noise_flicker_v2=flicker)
    record = model.simulate(tmp_path, "flicker", parameters, CLOCKS, amplitude=0.3, frequency=TONE_HZ,
                            noise_seed=NOISE_SEED_FLICKER)
    power = np.abs(np.fft.rfft(0.3 * record.levels * spectrum.hann(CLOCKS)))**2
    tone = power[TONE_BIN - 2:TONE_BIN + 3].sum()
    noise = power[8:257].sum() - tone
    expected = flicker * (math.log(256.5 / 7.5) - math.log((TONE_BIN + 2.5) / (TONE_BIN - 2.5)))
    assert 10 * math.log10(noise / tone) == pytest.approx(10 * math.log10(expected / 0.045), abs=1.0)


# RECORDS
def test_record_read(cases):
    record = model.read_record(cases / "model_record.txt", 3)
    assert list(record.bits) == [1, 0, 0]
    assert list(record.v2) == [0.2, -0.2, -0.1]
    assert record.v1_peak_v == pytest.approx(0.25)
    assert record.v2_peak_v == pytest.approx(0.6)
    assert record.echoed == {"c1_f": 7.7e-12, "code": 18}


@pytest.mark.parametrize("name", ["model_record_cut.txt", "model_record_short.txt", "model_record_garbled.txt",
                                  "model_record_nan.txt", "model_missing.txt"])
def test_bad_record_fails(cases, name):
    with pytest.raises(ValueError):
        model.read_record(cases / name, 3)


def test_record_of_other_length_fails(cases):
    with pytest.raises(ValueError):
        model.read_record(cases / "model_record.txt", 2)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model.simulate(tmp_path, "none", model.ideal_parameters(), 4, binary=tmp_path / "Vnone")


# NAMED SEEDS
def test_named_seeds_are_fixed_and_distinct():
    from tobera.model import seed_number
    first, second = seed_number("tone_first"), seed_number("tone_second")
    assert first == seed_number("tone_first")
    assert first != second
    assert all(0 < value < 2**31 for value in (first, second))
    with pytest.raises(ValueError):
        seed_number("")
