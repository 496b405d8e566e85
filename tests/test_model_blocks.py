import math
from dataclasses import replace

import numpy as np
import pytest

from tobera import model, tester, transfer
from tobera.transfer import Sweep

FREQUENCY = np.logspace(2, 8, 61)


def single_pole(gm, pole_hz):
    return gm / (1 + 1j * FREQUENCY / pole_hz)


# TRANSFER CURVES
# A sweep's grid, 10 mV steps over +/-0.6 V, through a smooth function whose spline
# error is largest near the end knots, where the natural ends bend least.
SWEEP = np.linspace(-0.6, 0.6, 121)
SPLINE_TOLERANCE = 1e-5             # of the current's span over the sweep


def smooth_current(voltage):
    return 6e-6 * np.tanh(voltage / 0.3) + 3e-6 * voltage**2 - 1.2e-5


def test_curve_follows_a_smooth_function_between_knots():
    curve = model.Curve.spline(SWEEP, smooth_current(SWEEP))
    between = np.linspace(-0.6, 0.6, 12001)
    error = np.max(np.abs(curve(between) - smooth_current(between)))
    assert error < SPLINE_TOLERANCE * np.ptp(smooth_current(SWEEP))
    assert curve.slope(0.0) == pytest.approx(2e-5, rel=1e-5)


def test_curve_is_linear_beyond_its_end_knots():
    curve = model.Curve.spline(SWEEP, smooth_current(SWEEP))
    for end, step in ((-0.6, -1.0), (0.6, 1.0)):
        slope = curve.slope(end)
        assert curve.slope(end + 0.05 * step) == pytest.approx(slope, rel=1e-12)
        assert curve(end + 0.1 * step) == pytest.approx(curve(end) + 0.1 * step * slope, rel=1e-12)


def test_linear_curves_give_the_pair_gms():
    plus, minus = model.linear_curves(16e-6, 12e-6, 0.6)
    parameters = model.Parameters(int1_plus=plus, int1_minus=minus, int2_plus=plus, int2_minus=minus,
                                  c1_f=8e-12, c2_f=1.3e-12)
    assert (parameters.gm1a, parameters.gm1b) == pytest.approx((16e-6, 12e-6), rel=1e-12)
    assert plus.curvatures == (0.0, 0.0)
    assert minus(0.3) == pytest.approx(12e-6 * 0.6 + 16e-6 * 0.3, rel=1e-12)


# A pair A clipped at 0.29 V, inside the 0.3 V peak of the -6 dBFS sine. The curves
# as the model evaluates them give the transfer's own HD3; a fifth-order polynomial
# fitted over +/-0.45 V cannot follow the kink and misses by far more.
def clipped_sweeps():
    pair_a = 1.8e-5 * np.clip(SWEEP, -0.29, 0.29)
    plus = Sweep(input=SWEEP, current=pair_a - 1.1e-5 * (1 + 0.05 * SWEEP), vrefp=1.2, vrefn=0.6)
    minus = Sweep(input=SWEEP, current=0.97 * pair_a + 1.1e-5, vrefp=1.2, vrefn=0.6)
    return plus, minus


def test_curve_hd3_follows_a_kink():
    plus, minus = clipped_sweeps()
    expected = transfer.transfer(plus, minus).hd3_dbc
    curves = model.curve_transfer(model.Curve.spline(SWEEP, plus.current), model.Curve.spline(SWEEP, minus.current),
                                  1.2, 0.6)
    assert curves.hd3_dbc == pytest.approx(expected, abs=0.5)

    inside = np.abs(SWEEP) <= 0.45
    sine = transfer.sine_samples(1.2, 0.6)
    plus_fit, minus_fit = (np.polynomial.polynomial.Polynomial.fit(SWEEP[inside], sweep.current[inside], 5)(sine)
                           for sweep in (plus, minus))
    polynomial = transfer.sampled_transfer(transfer.density_of(plus_fit, minus_fit), 1.2, 0.6)
    assert abs(polynomial.hd3_dbc - expected) > 5


def test_curve_hd3_error_is_a_magnitude():
    blocks = model.Blocks(parameters=model.ideal_parameters(), gm1a_ac=16e-6, gain_pct=0.1, hd3_dbc=-65.3,
                          curve_hd3_dbc=-65.8, noise_uv=100.0, flicker_uv=70.0, thermal_uv=70.0, int1_x=None,
                          int2_x=None)
    assert blocks.curve_hd3_error_db == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(ValueError, match="not finite"):
        replace(blocks, curve_hd3_dbc=math.nan).curve_hd3_error_db


def test_curves_pushing_one_way_fail():
    plus, minus = model.linear_curves(16e-6, 12e-6, 0.6)
    with pytest.raises(ValueError, match="outside 0 to 1"):
        model.curve_transfer(plus, model.Curve.line(-1e-6, 1e-6), 1.2, 0.6)
    with pytest.raises(ValueError, match="equal currents"):
        model.curve_transfer(plus, plus, 1.2, 0.6)


@pytest.mark.parametrize("knots, values, curvatures", [
    ((0.0, 0.1, 0.1), (1e-6, 2e-6, 3e-6), (0.0, 0.0, 0.0)),            # a knot twice
    ((0.0, 0.2, 0.1), (1e-6, 2e-6, 3e-6), (0.0, 0.0, 0.0)),            # falling
    ((0.0, 0.1), (1e-6, 2e-6, 3e-6), (0.0, 0.0)),                       # lengths differ
    ((0.0, 0.1), (1e-6, 2e-6), (0.0,)),
    ((0.0, 0.1), (1e-6, math.nan), (0.0, 0.0)),                         # not finite
    ((0.0, math.inf), (1e-6, 2e-6), (0.0, 0.0)),
    ((0.0, 0.1), (1e-6, 2e-6), (0.0, -math.inf)),
    ((0.0,), (1e-6,), (0.0,)),                                          # one knot
    (tuple(np.linspace(-0.6, 0.6, model.MAX_KNOTS + 1)),) + ((0.0,) * (model.MAX_KNOTS + 1),) * 2,
])
def test_garbled_curve_fails(knots, values, curvatures):
    with pytest.raises(ValueError):
        model.Curve(knots, values, curvatures)


def test_spline_of_garbled_points_fails():
    with pytest.raises(ValueError):
        model.Curve.spline((0.0, 0.2, 0.1), (1e-6, 2e-6, 3e-6))
    with pytest.raises(ValueError):
        model.Curve.spline((0.0, 0.1, 0.2), (1e-6, 2e-6))
    many = np.linspace(-0.6, 0.6, model.MAX_KNOTS + 1)
    with pytest.raises(ValueError):
        model.Curve.spline(many, smooth_current(many))


# INTEGRATOR FROM .AC
@pytest.mark.parametrize("capacitance, conductance", [(8.3e-12, 70e-9), (1.3e-12, 20e-9)])
def test_integrator_recovers_its_elements(capacitance, conductance):
    gm = single_pole(16e-6, 8e6)
    gain = gm / (conductance + 2j * math.pi * FREQUENCY * capacitance)
    found = model.integrator((FREQUENCY, gm), (FREQUENCY, gain))
    assert found.gm_a == pytest.approx(16e-6, rel=1e-3)
    assert found.capacitance == pytest.approx(capacitance, rel=1e-3)
    assert found.conductance == pytest.approx(conductance, rel=1e-2)
    assert found.x_pole_hz == pytest.approx(8e6, rel=1e-2)
    assert found.x_zero_hz == 0


def test_integrator_without_lag_has_no_pole():
    gm = np.full(FREQUENCY.shape, 16e-6, dtype=complex)
    found = model.integrator((FREQUENCY, gm), (FREQUENCY, gm / (2j * math.pi * FREQUENCY * 8e-12)))
    assert found.x_pole_hz == 0 and found.x_zero_hz == 0
    assert found.x.lags_deg == pytest.approx((0.0, 0.0), abs=1e-12)


# X ELEMENT FROM GM'S LAGS AT FO AND 1 MHZ
def integrator_of(gm, name="int2"):
    return model.integrator((FREQUENCY, gm), (FREQUENCY, gm / (2j * math.pi * FREQUENCY * 1.4e-12)), name)


def test_x_lags_are_read_at_fo_and_1mhz():
    assert model.X_LAG_HZ == (tester.TARGET_HZ, 1e6)
    assert 0.3e6 < model.X_LAG_HZ[0] < 0.45e6


@pytest.mark.parametrize("pole", [4e6, 8e6, 24e6])
def test_x_pole_comes_back(pole):
    found = integrator_of(single_pole(16e-6, pole))
    assert found.x_pole_hz == pytest.approx(pole, rel=1e-2)
    assert found.x_zero_hz == 0
    lags = [math.degrees(math.atan(point / pole)) for point in model.X_LAG_HZ]
    assert found.x.lags_deg == pytest.approx(lags, rel=1e-2)       # interpolated between sweep points
    assert found.x.residual_deg < 0.1 * model.X_TOLERANCE_DEG


@pytest.mark.parametrize("zero", [60e6, 130e6])
def test_x_lead_is_a_zero(zero):
    found = integrator_of(4.5e-6 * (1 + 1j * FREQUENCY / zero))
    assert found.x_pole_hz == 0
    assert found.x_zero_hz == pytest.approx(zero, rel=1e-2)
    assert found.x.tau_s < 0
    figures = found.x.figures("int2")
    for label, point in zip(("fo", "1mhz"), model.X_LAG_HZ):
        assert figures[f"int2_lag_{label}_deg"] == pytest.approx(-math.degrees(math.atan(point / zero)), rel=1e-2)
        assert figures[f"int2_lag_{label}_deg"] < 0
    assert figures["int2_x_tau_ns"] == pytest.approx(-1e9 / (2 * math.pi * zero), rel=1e-2)


def test_x_fit_of_exact_slope():
    tau = 3e-9
    lags = [math.degrees(math.atan(2 * math.pi * point * tau)) for point in model.X_LAG_HZ]
    element = model.fit_x_element(model.X_LAG_HZ, lags)
    assert element.tau_s == pytest.approx(tau, rel=1e-9)
    assert element.pole_hz == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)
    assert element.residual_deg < 1e-9


@pytest.mark.parametrize("lags", [(2.03, 5.49), (-0.35, -0.37), (0.0, 0.0), (-1.0, -2.5)])
def test_x_fit_ignores_the_order(lags):
    forward = model.fit_x_element(model.X_LAG_HZ, lags)
    backward = model.fit_x_element(model.X_LAG_HZ[::-1], lags[::-1])
    assert forward == backward
    assert forward.frequencies == model.X_LAG_HZ


def test_x_fit_tolerance():
    pole = 8e6
    lags = [math.degrees(math.atan(point / pole)) for point in model.X_LAG_HZ]
    within = 0.9 * model.X_TOLERANCE_DEG
    assert model.fit_x_element(model.X_LAG_HZ, (lags[0] + within, lags[1])).pole_hz > 0
    beyond = 1.5 * model.X_TOLERANCE_DEG
    with pytest.raises(ValueError, match="not one pole or zero"):
        model.fit_x_element(model.X_LAG_HZ, (lags[0] + beyond, lags[1] - beyond))


@pytest.mark.parametrize("frequencies, lags", [
    (model.X_LAG_HZ, (math.nan, 5.0)),                      # NaN
    (model.X_LAG_HZ, (2.0, math.inf)),
    (model.X_LAG_HZ, (2.0, -2.0)),                          # a lag at fo, a lead at 1 MHz
    (model.X_LAG_HZ, (20.0, 5.0)),                          # lag falling with frequency
    (model.X_LAG_HZ, (30.0, 95.0)),                         # more than one pole can give
    (model.X_LAG_HZ, (-91.0, -95.0)),
    ((1e6, 1e6), (5.0, 5.0)),                               # one frequency twice
    ((-3e5, 1e6), (2.0, 5.0)),
    ((math.nan, 1e6), (2.0, 5.0)),
    ((3e5,), (2.0,)),                                       # a single lag
    (model.X_LAG_HZ, (2.0,)),                               # unpaired
])
def test_x_fit_of_garbled_lags_fails(frequencies, lags):
    with pytest.raises(ValueError):
        model.fit_x_element(frequencies, lags)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_integrator_with_nan_gm_fails():
    gm = single_pole(16e-6, 8e6)
    gm[(FREQUENCY > 6e5) & (FREQUENCY < 2e6)] = math.nan
    with pytest.raises(ValueError, match="int2 Gm"):
        integrator_of(gm)


def test_integrator_with_inconsistent_lags_fails():
    # A lag of 3 degrees at fo that turns into a lead of 3 degrees by 1 MHz
    lag = np.interp(np.log(FREQUENCY), np.log([1e2, model.X_LAG_HZ[0], 1e6, 1e8]), [0.0, 3.0, -3.0, -3.0])
    with pytest.raises(ValueError, match="int2 Gm"):
        integrator_of(16e-6 * np.exp(-1j * np.radians(lag)))


def test_integrator_with_inverted_gain_fails():
    gm = single_pole(16e-6, 8e6)
    with pytest.raises(ValueError):
        model.integrator((FREQUENCY, gm), (FREQUENCY, -gm / (2j * math.pi * FREQUENCY * 8e-12)))


def test_integrator_sweeps_must_match():
    gm = single_pole(16e-6, 8e6)
    with pytest.raises(ValueError):
        model.integrator((FREQUENCY, gm), (FREQUENCY * 1.01, gm))


def test_read_complex(tmp_path):
    path = tmp_path / "gm.txt"
    path.write_text(" 1e2 1.5e-5 -2e-9\n 1e3 1.4e-5 -3e-8\n")
    frequency, values = model.read_complex(path)
    assert list(frequency) == [100, 1000]
    assert values[1] == pytest.approx(1.4e-5 - 3e-8j)
    path.write_text(" 1e2 1.5e-5\n")
    with pytest.raises(ValueError):
        model.read_complex(path)


# NOISE SIZING
def test_noise_levels_give_the_parts_back():
    white, flicker = model.noise_levels(133.0, 164.0)
    low, high = 6.4e6 / 2**16, 25e3
    assert 1e6 * math.sqrt(white * (high - low)) == pytest.approx(133.0, rel=1e-12)
    assert 1e6 * math.sqrt(flicker * math.log(high / low)) == pytest.approx(164.0, rel=1e-12)
    assert model.noise_levels(164.0, 133.0)[0] > white
    with pytest.raises(ValueError):
        model.noise_levels(math.nan, 1.0)


# DECKS
def test_transfer_deck_at_one_code(tmp_path):
    deck = model.transfer_deck("header.spice", "cells.spice", 18, tmp_path)
    lines = deck.splitlines()
    assert lines[0].startswith("* transfer")
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert "foreach code 18" in deck and "foreach code 0 31" not in deck
    assert ".param vdd=1.8" not in deck
    assert f"wrdata {tmp_path.resolve()}/transfer_code" in deck


def test_noise_deck_at_one_code(tmp_path):
    deck = model.noise_deck("header.spice", "cells.spice", 25, tmp_path)
    assert ".param code=25" in deck and ".param code=0" not in deck
    assert deck.count("noise v(V2P,V2N)") == 1
    assert f"write {tmp_path.resolve()}/model_noise.raw" in deck


def test_deck_edit_must_match_once():
    with pytest.raises(ValueError):
        model._edit("foreach code 0 31\nforeach code 0 31\n", "foreach code 0 31\n", "", "deck")
    with pytest.raises(ValueError):
        model._edit("foreach code 7\n", "foreach code 0 31\n", "", "deck")


def test_own_deck_places(tmp_path):
    deck = model.own_deck(model.XPOLE_DECK, "h.spice", "n.spice", tmp_path)
    assert "$SIGNOFF" not in deck
    assert f"{tmp_path.resolve()}/xpole_code.spice" in deck
