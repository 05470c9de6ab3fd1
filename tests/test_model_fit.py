import math

import numpy as np
import pytest

from model import bench, fit

TEMPS = np.arange(0.0, 70.0 + 1e-9, 5.0)
TEMPS_K = TEMPS + 273.15
S1 = (0.25 / 3, 0.25 / 4, 0.25 / 6, 0.25 / 10)


def test_law_recovered():
    legs = np.outer(fit.law(TEMPS_K, 1.1, -0.05), [10e-9, 11e-9, 9e-9])
    result = fit.fit_law(TEMPS, legs)
    assert result["m"] == pytest.approx(1.1, abs=1e-6)
    assert result["m2"] == pytest.approx(-0.05, abs=1e-5)
    assert result["i0"] == pytest.approx([10e-9, 11e-9, 9e-9], rel=1e-6)


def test_law_sign_and_scale():
    falling = np.outer(fit.law(TEMPS_K, -1.0, 0.0), [10e-9])
    assert fit.fit_law(TEMPS, falling)["m"] == pytest.approx(-1.0, abs=1e-6)
    doubled = np.outer(fit.law(TEMPS_K, 2.0, 0.0), [20e-9])
    result = fit.fit_law(TEMPS, doubled)
    assert result["m"] == pytest.approx(2.0, abs=1e-6) and result["i0"][0] == pytest.approx(20e-9, rel=1e-6)


def test_law_rejects_dead_leg_and_bad_rows():
    legs = np.outer(fit.law(TEMPS_K, 1.0, 0.0), [10e-9, 10e-9])
    legs[3, 1] = 0.0
    with pytest.raises(ValueError):
        fit.fit_law(TEMPS, legs)
    with pytest.raises(ValueError):
        fit.fit_law(TEMPS[:-1], np.ones((TEMPS.size, 2)) * 1e-8)
    with pytest.raises(ValueError):
        fit.fit_law(TEMPS[::-1], np.ones((TEMPS.size, 2)) * 1e-8)


def test_pnp_recovered():
    ie = 50e-9 * fit.law(TEMPS_K, 1.0, 0.0)
    veb = fit.veb_model(TEMPS_K, ie, 4e-18, 5.5, 1.12)
    result = fit.fit_pnp(TEMPS, veb, ie)
    assert result["is0"] == pytest.approx(4e-18, rel=1e-6)
    assert result["xti"] == pytest.approx(5.5, abs=1e-5)
    assert result["eg"] == pytest.approx(1.12, abs=1e-6)
    # twice the saturation current lowers VEB by phi_t ln 2 at T0
    v2 = fit.veb_model(np.array([fit.T0]), np.array([50e-9]), 8e-18, 5.5, 1.12)
    v1 = fit.veb_model(np.array([fit.T0]), np.array([50e-9]), 4e-18, 5.5, 1.12)
    assert (v1 - v2)[0] == pytest.approx(float(fit.phi_t(fit.T0)) * math.log(2.0), rel=1e-9)


def test_pnp_rejects_garbled():
    ie = np.full(TEMPS.size, 50e-9)
    with pytest.raises(ValueError):
        fit.fit_pnp(TEMPS, np.full(TEMPS.size, np.nan), ie)
    with pytest.raises(ValueError):
        fit.fit_pnp(TEMPS, np.full(TEMPS.size - 1, 0.6), ie)


def test_scm_f_limits():
    # weak inversion: F tends to ln(alpha); the sign follows alpha's side of 1
    assert fit.scm_f(49.0, 1e-7) == pytest.approx(math.log(49.0), rel=1e-5)
    assert fit.scm_f(1.0 / 49.0, 1e-7) == pytest.approx(-math.log(49.0), rel=1e-5)
    i, alpha = 2.0, 10.0
    exact = (math.sqrt(1 + alpha * i) - math.sqrt(1 + i)
             + math.log((math.sqrt(1 + alpha * i) - 1) / (math.sqrt(1 + i) - 1)))
    assert fit.scm_f(alpha, i) == pytest.approx(exact, rel=1e-12)


def test_stack_recovered():
    legs = np.outer(fit.law(TEMPS_K, 1.0, 0.0), [10e-9, 10.2e-9, 9.8e-9, 10e-9])
    true = dict(ns0=1.48, ns1=-6e-4, isq0=4.5e-7, xisq=-1.2)
    vx = fit.stack_vx(TEMPS_K, legs, S1, 1.0, **true)
    result = fit.fit_stack(TEMPS, vx, legs, S1, 1.0)
    assert result["max_v"] < 1e-6
    assert result["ns0"] == pytest.approx(true["ns0"], rel=1e-3)
    assert result["ns1"] == pytest.approx(true["ns1"], rel=2e-2)
    assert result["isq0"] == pytest.approx(true["isq0"], rel=2e-2)
    assert result["xisq"] == pytest.approx(true["xisq"], abs=2e-2)


def test_stack_catches_factor_two():
    legs = np.outer(fit.law(TEMPS_K, 1.0, 0.0), [10e-9] * 4)
    base = fit.stack_vx(TEMPS_K, legs, S1, 1.0, 1.48, -6e-4, 4.5e-7, -1.2)
    doubled = fit.stack_vx(TEMPS_K, 2.0 * legs, S1, 1.0, 1.48, -6e-4, 4.5e-7, -1.2)
    result = fit.fit_stack(TEMPS, base, 2.0 * legs, S1, 1.0)
    assert result["isq0"] == pytest.approx(9e-7, rel=2e-2)
    assert np.max(np.abs(doubled - base)) > 1e-3


def test_stack_rejects_garbled():
    legs = np.full((TEMPS.size, 4), 1e-8)
    with pytest.raises(ValueError):
        fit.fit_stack(TEMPS, np.full((TEMPS.size, 3), 0.15), legs, S1, 1.0)
    with pytest.raises(ValueError):
        fit.fit_stack(TEMPS, -np.full((TEMPS.size, 4), 0.15), legs, S1, 1.0)


def test_offset_recovered():
    vos = 4e-4 + 6e-7 * (TEMPS_K - fit.T0) - 2e-9 * (TEMPS_K - fit.T0) ** 2
    result = fit.fit_offset(TEMPS, vos)
    assert (result["vos0"], result["vos1"], result["vos2"]) == pytest.approx((4e-4, 6e-7, -2e-9), rel=1e-6)


def test_output_resistance():
    frequency = np.logspace(0, 6, 121)
    rout, cload = 3e6, 20e-12
    gain = 1.0 / np.sqrt(1.0 + (2 * np.pi * frequency * rout * cload) ** 2)
    assert fit.output_resistance(frequency, gain, cload) == pytest.approx(rout, rel=1e-2)
    assert fit.output_resistance(frequency, gain, 2 * cload) == pytest.approx(rout / 2, rel=1e-2)
    with pytest.raises(ValueError):
        fit.output_resistance(frequency, np.ones_like(frequency), cload)


def test_turn_on_and_line():
    v = np.arange(2.5, 1.7 - 1e-9, -0.02)
    legs_sum = 40e-9 / (1.0 + np.exp(-(v - 1.9) / 0.03))
    assert fit.turn_on(v, legs_sum) == pytest.approx(1.9, abs=5e-3)
    with pytest.raises(ValueError):
        fit.turn_on(v[::-1], legs_sum[::-1])
    with pytest.raises(ValueError):
        fit.turn_on(v, np.full_like(v, 40e-9))
    slope, _ = fit.fit_line([2.5, 3.0, 3.5], [1.0, 0.9, 0.8])
    assert slope == pytest.approx(-0.2)


def test_turn_on_between_samples():
    # half of 40 nA is crossed between 2.2 V (30 nA) and 2.1 V (10 nA):
    # 2.2 V + (20 - 30)/(10 - 30) * (2.1 - 2.2) V = 2.15 V
    v = [2.5, 2.4, 2.3, 2.2, 2.1, 2.0]
    assert fit.turn_on(v, [40e-9, 40e-9, 40e-9, 30e-9, 10e-9, 0.0]) == pytest.approx(2.15, abs=1e-12)
    # half is taken from the first point, not the largest: 20 nA at the start, 10 nA crossed
    # between 2.3 V (15 nA) and 2.2 V (5 nA) at 2.25 V (half the 30 nA peak would give 2.3 V)
    assert fit.turn_on(v, [20e-9, 30e-9, 15e-9, 5e-9, 0.0, 0.0]) == pytest.approx(2.25, abs=1e-12)


def test_line_slope_and_intercept():
    # y = 1.25 + 2e-3 * VBAT over 2.5..3.6 V: the intercept is the value at 0 V (1.25), not at
    # the middle of the sweep (1.2561)
    v = np.arange(2.5, 3.6 + 1e-9, 0.1)
    slope, intercept = fit.fit_line(v, 1.25 + 2e-3 * v)
    assert slope == pytest.approx(2e-3, rel=1e-9)
    assert intercept == pytest.approx(1.25, abs=1e-12)
    with pytest.raises(ValueError):
        fit.fit_line(v[::-1], 1.25 + 2e-3 * v[::-1])
    with pytest.raises(ValueError):
        fit.fit_line(v[:2], [1.25, 1.26])
    with pytest.raises(ValueError):
        fit.fit_line(v, np.append(1.25 + 2e-3 * v[:-1], np.nan))


def test_power_law():
    y = 160e-9 * (TEMPS_K / fit.T0) ** 1.05
    result = fit.fit_power(TEMPS, y)
    assert result["y0"] == pytest.approx(160e-9, rel=1e-9) and result["m"] == pytest.approx(1.05, rel=1e-9)


def test_bench_table_rejects_missing_and_garbled():
    scale = np.array([0.0, 5.0, 10.0])
    good = "\n".join(f"{t} 1e-8 2e-8" for t in scale)
    assert bench.table({"a.txt": good}, "a.txt", 3, scale).shape == (3, 3)
    with pytest.raises(RuntimeError):
        bench.table({"a.txt": None}, "a.txt", 3, scale)
    with pytest.raises(RuntimeError):
        bench.table({"a.txt": good.replace("2e-8", "nan")}, "a.txt", 3, scale)
    with pytest.raises(RuntimeError):
        bench.table({"a.txt": good.replace("1e-8 ", "")}, "a.txt", 3, scale)
    with pytest.raises(RuntimeError):
        bench.table({"a.txt": good}, "a.txt", 3, scale + 1.0)
