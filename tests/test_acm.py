import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO))
from acm import isq, pnp, size, spice  # noqa: E402
from acm.equations import level, phi_t, scm_alpha, scm_f, scm_vx, uicm  # noqa: E402

T300 = 300.0 - 273.15          # 300 K in C
PHI_300 = 0.0258520            # k*300/q = 1.380649e-23*300/1.602176634e-19 V


# hand-worked cases

def test_thermal_voltage():
    assert phi_t(T300) == pytest.approx(PHI_300, rel=1e-5)


def test_uicm_hand_values():
    # uicm(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1):
    #   i = 3:  2 - 2 + ln 1 = 0;   i = 8:  3 - 2 + ln 2 = 1.693147;   i = 48: 7 - 2 + ln 6 = 6.791759
    assert uicm(3.0) == pytest.approx(0.0, abs=1e-12)
    assert uicm(8.0) == pytest.approx(1.693147, abs=1e-6)
    assert uicm(48.0) == pytest.approx(6.791759, abs=1e-6)
    for i in (1e-4, 0.03, 3.0, 300.0):
        assert level(uicm(i)) == pytest.approx(i, rel=1e-9)


def test_scm_f_hand_case():
    # alpha = 16, i_f2 = 3: sqrt(1 + 48) - sqrt(1 + 3) + ln((7 - 1)/(2 - 1)) = 7 - 2 + ln 6
    #   F = 6.791759; at 300 K VX = 6.791759 * 25.8520 mV = 175.58 mV (ideal ACM, n_s = 1),
    #   and 263.37 mV with a source slope factor n_s = 1.5.
    assert scm_f(16.0, 3.0) == pytest.approx(6.791759, abs=1e-6)
    # the same through the stage: S2/S1 = 15, nothing injected (alpha = 1 + 15), i_top = 30 nA,
    # I_SQ = 10 nA, S2 = 1: i_f2 = 3
    assert scm_vx(T300, 1 / 15, 1.0, 30e-9, 0.0, 10e-9) == pytest.approx(0.17558, abs=2e-5)
    assert scm_vx(T300, 1 / 15, 1.0, 30e-9, 0.0, 10e-9, n_s=1.5) == pytest.approx(0.26337, abs=3e-5)
    # weak inversion: F -> ln(alpha); alpha = 49, i_f2 = 1e-6: ln 49 = 3.891820
    assert scm_f(49.0, 1e-6) == pytest.approx(3.891820, abs=1e-4)


def test_alpha_of_a_stack_stage():
    # stage 2 of qr_scm: M2 = 4 parallel W2 L8 (S2 = 1), M1 = 4 series W2 L8 (S1 = 1/16),
    # leg 10 nA, 20 nA from the two stages above: alpha = 1 + 16*(1 + 20/10) = 49
    assert scm_alpha(0.25 / 4, 4 * 0.25, 20e-9, 10e-9) == pytest.approx(49.0, rel=1e-12)
    stage = size.stage(size.Model([{"temp_c": 27.0, "isq": 1e-6, "n_s": 1.0}]), 4, 4, 10e-9, 20e-9)
    assert stage["alpha"] == pytest.approx(49.0) and stage["i_f2"] == pytest.approx(0.01)


def test_stage_is_ptat_with_constant_parameters():
    # with I_SQ and n_s constant in T and currents ~ T^law matched to I_SQ (law 0: I_SQ
    # constant), the levels are constant and VX = n_s*phi_t*F is PTAT: dVX/dT = VX/T.
    stage = size.stage(size.Model([{"temp_c": 27.0, "isq": 4.8e-7, "n_s": 1.49}]), 4, 4, 10e-9, 20e-9, law=0.0)
    assert stage["dvx_dt"] == pytest.approx(stage["vx"] / 300.15, rel=1e-5)


def test_pnp_hand_case():
    # The kit's card, 50 nA, 27 C (TN = 30 C, T/TN = 0.990104):
    #   f = EG/phi_t*(T/TN - 1) + XTI*ln(T/TN) = 43.495*(-0.009896) + 5*(-0.009946) = -0.4802
    #   IS(T) = 7.1517e-18*e^f = 4.425e-18 A, BF(T) = 18.74*0.9901^1.692 = 18.43
    #   V_EB = NF*phi_t*ln(I_E/(IS*((1 - V/VAR) + 1/BF))) at V ~ 0.6: 1.0009*25.865 mV
    #          * ln(50e-9/(4.425e-18*(0.8605 + 0.0543))) = 0.60157 V;
    #   the ISE term then carries ~0.84 nA (1.7 %), which lowers V_EB by ~0.44 mV: 0.6011 V.
    card = pnp.load_card()
    assert pnp.veb(50e-9, 27.0, card) == pytest.approx(0.6011, abs=3e-4)
    # about -2.15 mV/K at 50 nA with the bias ~T^0.5 (-2.139)
    assert pnp.veb_slope(50e-9, 27.0, card, i_exponent=0.5) == pytest.approx(-2.15e-3, abs=0.03e-3)


def test_ideal_acm_stage_figure():
    # F = 6.25 per stage at 300 K, 50 nA holds for the ideal ACM (n_s = 1) under the PTAT rule
    # sum VX = -T*dV_EB/dT with the bias ~T^0.5:
    #   4 stages * 6.25 * 25.852 mV = 0.6463 V = 300 K * 2.154 mV/K.
    # The card gives -2.139 mV/K there: F = 300.15*2.139e-3/(4*25.865e-3) = 6.21 (0.7 % off).
    result = size.pnp_target([10e-9] * 4, 10e-9, law=0.5)
    assert result["ptat"] / (4 * phi_t(27.0)) == pytest.approx(6.25, abs=0.06)
    # On the kit it does not apply as it stands: the source slope factor n_s ~ 1.49 makes the
    # F a stage needs 6.25/1.49 = 4.2, and n_s falling with T breaks the PTAT rule.


def test_stage_known_answer():
    # P = 1, N = 5 (S2/S1 = 5), 30 nA into the gate and 60 nA injected at x:
    #   alpha = 1 + 5*(1 + 60/30) = 16 (with the currents swapped, 1 + 5*1.5 = 8.5)
    #   S2 = 2/8 = 0.25, I_SQ = 40 nA: i_f2 = 30 nA/(40 nA*0.25) = 3
    #   F = sqrt(1 + 48) - sqrt(1 + 3) + ln((7 - 1)/(2 - 1)) = 5 + ln 6 = 6.791759
    #   VX = 1.5 * 25.86493 mV (300.15 K) * 6.791759 = 263.503 mV
    stage = size.stage(size.Model([{"temp_c": 27.0, "isq": 40e-9, "n_s": 1.5}]), 5, 1, 30e-9, 60e-9)
    assert stage["alpha"] == pytest.approx(16.0, rel=1e-12)
    assert stage["i_f2"] == pytest.approx(3.0, rel=1e-12)
    assert stage["F"] == pytest.approx(6.791759, abs=1e-6)
    assert stage["vx"] == pytest.approx(0.263503, abs=1e-6)


def test_stack_sizing_known_answer():
    # Deep weak inversion (I_SQ = 10 mA/sq, so i_f2 = 10 nA/(10 mA*1) = 1e-6), where
    # F = ln(alpha) + 0.75*(alpha - 1)*i_f2 within 4e-5. Four 10 nA legs, P = 4:
    #   alpha_k = 1 + 4*N_k*(1 + (4 - k)) = 1 + 16 N_1, 1 + 12 N_2, 1 + 8 N_3, 1 + 4 N_4
    # Asked for sum VX = 4 * 1.5 * 25.86493 mV * ln 49 = 0.603970 V in equal shares of
    # 150.99 mV, every stage needs alpha = 49: N = 3, 4, 6 and 12 units.
    # A swapped leg and through current (stage 1: alpha = 1 + 4 N (1 + 1/3)) would ask N = 9.
    model = size.Model([{"temp_c": 27.0, "isq": 1e-2, "n_s": 1.5}])
    result = size.size_stack(model, [10e-9] * 4, p=4, target="ptat", law=0.0, want=0.603970)
    assert [row["n_series"] for row in result["stages"]] == [3, 4, 6, 12]
    assert [row["n_real"] for row in result["stages"]] == pytest.approx([3, 4, 6, 12], rel=2e-4)
    for row in result["stages"]:
        assert row["alpha"] == pytest.approx(49.0, rel=1e-12)
        assert row["vx"] == pytest.approx(0.150992, abs=2e-6)
    assert result["sum_vx"] == pytest.approx(0.603970, abs=1e-5)
    # the stack of qr_scm evaluated as it stands: stage 4 has 10 units, alpha = 1 + 4*10 = 41,
    # VX = 1.5 * 25.86493 mV * ln 41 = 144.077 mV
    result = size.size_stack(model, [10e-9] * 4, p=4, target="ptat", law=0.0, stack=[3, 4, 6, 10])
    assert result["stages"][3]["alpha"] == pytest.approx(41.0, rel=1e-12)
    assert result["stages"][3]["vx"] == pytest.approx(0.144077, abs=2e-6)


# model of I_SQ and n_s between fits

@pytest.mark.parametrize("order", [1, -1], ids=["cold_first", "hot_first"])
def test_model_between_two_fits(order):
    # two fits are joined by a straight line in ln I_SQ and in n_s:
    #   35 C, half-way: I_SQ = sqrt(400 nA * 640 nA) = 505.96 nA, n_s = (1.50 + 1.45)/2 = 1.475
    #   (a straight line in I_SQ itself would give 520 nA)
    fits = [{"temp_c": 0.0, "isq": 400e-9, "n_s": 1.50}, {"temp_c": 70.0, "isq": 640e-9, "n_s": 1.45}]
    model = size.Model(fits[::order])
    assert model.at(0.0) == pytest.approx((400e-9, 1.50), rel=1e-9)
    assert model.at(70.0) == pytest.approx((640e-9, 1.45), rel=1e-9)
    assert model.at(35.0) == pytest.approx((505.96e-9, 1.475), rel=1e-5)
    assert model.at(17.5)[1] == pytest.approx(1.4875, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_model_through_three_fits(order):
    # three fits give a parabola through each: n_s 1.504 / 1.488 / 1.451 at 0 / 27 / 70 C
    fits = [{"temp_c": 0.0, "isq": 400e-9, "n_s": 1.504}, {"temp_c": 27.0, "isq": 480e-9, "n_s": 1.488},
            {"temp_c": 70.0, "isq": 640e-9, "n_s": 1.451}]
    model = size.Model([fits[k] for k in order])
    for fit in fits:
        assert model.at(fit["temp_c"]) == pytest.approx((fit["isq"], fit["n_s"]), rel=1e-9)


# source-referenced fit

def source_sweep(isq_true, n_s, s=spice.UNIT_S, temp_c=27.0):
    """A sweep made from the fit's own equation: V_S from 0 to 0.6 V at each V_G of the grid,
    V_P = (V_G - 0.75 V)/1.3, I_D = I_SQ*S*i_f with uicm(i_f) = (V_P - V_S)/(n_s*phi_t)."""
    vs, idd, vg = [], [], []
    for gate in np.arange(0.80, 1.0 + 1e-9, 0.025):
        for source in np.arange(0.0, 0.6 + 1e-9, 0.005):
            vs.append(source)
            idd.append(isq_true * s * level(((gate - 0.75) / 1.3 - source) / (n_s * phi_t(temp_c))))
            vg.append(gate)
    return np.array(vs), np.array(idd), np.array(vg)


@pytest.mark.parametrize("isq_true, n_s, s", [(480e-9, 1.49, 0.25), (960e-9, 1.49, 0.25),
                                             (480e-9, 1.2, 0.25), (480e-9, 1.49, 0.5)])
def test_source_fit_recovers_its_parameters(isq_true, n_s, s):
    vs, idd, vg = source_sweep(isq_true, n_s, s)
    fit = isq.fit_source(vs, idd, vg, 27.0, s=s)
    assert fit["isq"] == pytest.approx(isq_true, rel=1e-5)
    assert fit["n_s"] == pytest.approx(n_s, rel=1e-6)
    assert fit["vp"] == pytest.approx((fit["vg"] - 0.75) / 1.3, abs=1e-6)
    assert fit["rms_v"] < 1e-6 and fit["points"] > 300


def test_source_fit_refuses_short_or_garbled_sweeps():
    vs, idd, vg = source_sweep(480e-9, 1.49)
    two = vg < 0.84                                     # two gate voltages
    with pytest.raises(ValueError, match="three gate voltages"):
        isq.fit_source(vs[two], idd[two], vg[two], 27.0)
    with pytest.raises(ValueError, match="three gate voltages"):
        isq.fit_source(vs, idd * 1e9, vg, 27.0)         # currents in nA: nothing in the window
    garbled = idd.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        isq.fit_source(vs, garbled, vg, 27.0)
    with pytest.raises(ValueError, match="one length"):
        isq.fit_source(vs[:-1], idd, vg, 27.0)


# one SCM stage in ngspice

def test_stage_against_ngspice():
    # Stage 2 of the stack: N = 4, P = 4 (unit W2 L8), 10 nA into the gate, 20 nA injected at
    # x, so 30 nA through M1; bulk = M1 source = 0; tt, 27 C.
    fit, (check,) = isq.extract_source("tt", 27.0, stages=[(4, 4, 10e-9, 20e-9)])
    assert fit["kind"] == "source" and fit["rms_v"] < 1.5e-3 and fit["max_v"] < 4e-3
    vt, n_s, i_f2 = phi_t(27.0), fit["n_s"], 10e-9 / (fit["isq"] * 1.0)
    simulated = check["vx"]
    # Tolerance of the fit alone: VX is the difference of two points (i_f2 and alpha*i_f2) of
    # the fitted curve, each off by up to the fit's residual (rms 0.84 mV, max 3 mV when run):
    # sqrt(2)*rms ~ 1.2 mV, taken twice: 2.5 mV (1.5 % of VX).
    tol_fit = 2.5e-3
    # (1) alpha measured in the same op: M1's forward current per unit is one unit at the
    # stage's V_G, saturated, source at bulk (isat0); M2's level is i_top/P per unit, so
    # alpha_eff = isat0*P/i_top, with no assumption on M1's triode behaviour.
    alpha_eff = check["isat0"] * 4 / 10e-9
    assert abs(n_s * vt * scm_f(alpha_eff, i_f2) - simulated) < tol_fit
    # (2) the ACM's alpha = 1 + P*N*(1 + 20/10) = 49 assumes M1's reverse level equals
    # i_f2; the kit's triode M1 carries less than that gives (30 nA against about 34.6 nA
    # when run), so the ACM lies below ngspice by n_s*phi_t*ln(alpha_eff/alpha) (+5.4 mV when
    # run), and within tol_fit of ngspice once that term is added.
    alpha = 1 + 4 * 4 * (1 + 20 / 10)
    triode = n_s * vt * math.log(alpha_eff / alpha)
    acm_vx = n_s * vt * scm_f(alpha, i_f2)
    assert 0 < triode < 8e-3
    assert abs(acm_vx + triode - simulated) < tol_fit
    assert simulated - 9e-3 < acm_vx < simulated          # stated: ACM 0..9 mV (0..5.5 %) below ngspice
    # the ideal ACM source term (n_s = 1, as the gate-referenced fit implies) is 33 % low
    assert acm_vx / n_s < simulated - 40e-3


# missing or garbled input

@pytest.mark.parametrize("call", [
    lambda: uicm(-1.0), lambda: uicm(float("nan")), lambda: uicm(0.0), lambda: level(float("nan")),
    lambda: phi_t(float("nan")), lambda: phi_t(-300.0),
    lambda: scm_f(1.0, 0.1), lambda: scm_f(16.0, float("nan")), lambda: scm_f(float("inf"), 1.0),
    lambda: scm_alpha(0.25, 1.0, 20e-9, -10e-9), lambda: scm_alpha(0.25, 1.0, float("nan"), 10e-9),
    lambda: scm_alpha(0.0, 1.0, 0.0, 10e-9), lambda: scm_vx(27.0, 0.25, 1.0, 10e-9, 0.0, -1e-7),
    lambda: spice.stage_lines("a", "g", "x", "0", "0", 0, 4),
    lambda: spice.stage_lines("a", "g", "x", "0", "0", 2.5, 4),
    lambda: spice.stage_lines("a", "g", "x", "0", "0", 4, 0),
    lambda: spice.header("tx", 27.0), lambda: spice.header("tt", float("nan")),
    lambda: pnp.veb(-50e-9, 27.0, pnp.load_card()), lambda: pnp.veb(float("nan"), 27.0, pnp.load_card()),
    lambda: isq.fit_source([0.0, 0.1], [1e-9, float("nan")], [0.9, 0.9], 27.0),
    lambda: isq.fit_source([0.0, 0.1], [1e-8, 1e-9], [0.9, 0.9], 27.0),
    lambda: isq.extract_source("tt", 27.0, stages=[(4, 4, -10e-9, 0.0)]),
    lambda: isq.extract_source("tt", 27.0, stages=[(4, 4, 10e-9, float("nan"))]),
    lambda: isq.extract_source("tt", 27.0, stages=[(0, 4, 10e-9, 0.0)]),
    lambda: pnp.veb(50e-9, 27.0, pnp.load_card(), units=2.5),
    lambda: spice.nfet("m", "d", "g", "s", "b", 1.0, float("nan")),
    lambda: spice.stage_lines("a", "g", "x", "0", "0", 4, 4, unit=(0.0, 20.0)),
    lambda: isq.extract_source("tt", 27.0, unit=(1.0, -20.0)),
    lambda: isq.fit_source([0.0, 0.1], [1e-8, 1e-9], [0.9, 0.9], 27.0, s=0.0),
    lambda: size.Model([]),
    lambda: size.Model([{"temp_c": 27.0, "isq": 4e-7, "n_s": 1.5}, {"temp_c": 27.0, "isq": 4e-7, "n_s": 1.4}]),
    lambda: size.Model([{"temp_c": 27.0, "isq": float("nan"), "n_s": 1.5}]),
])
def test_bad_input_raises_value_error(call):
    with pytest.raises(ValueError):
        call()


MODEL = size.Model([{"temp_c": 27.0, "isq": 4.8e-7, "n_s": 1.49}])


@pytest.mark.parametrize("kw", [
    {"n_series": 0}, {"n_series": -3}, {"p": 0}, {"i_top": -10e-9}, {"i_top": float("nan")},
    {"i_thr": -1e-9}, {"i_thr": float("nan")},
])
def test_bad_stage_raises(kw):
    args = {"n_series": 4, "p": 4, "i_top": 10e-9, "i_thr": 20e-9} | kw
    with pytest.raises(ValueError):
        size.stage(MODEL, **args)


@pytest.mark.parametrize("kw", [
    {"currents": [10e-9] * 3}, {"currents": [10e-9, -10e-9, 10e-9, 10e-9]}, {"iq": -1e-9},
    {"iq": float("nan")}, {"target": "flat"}, {"p": 0}, {"p": 2.5}, {"stack": [3, 4, 0, 10]},
    {"stack": [3, 4, 6]}, {"want": -1.0},
])
def test_bad_sizing_raises(kw):
    args = {"currents": [10e-9] * 4} | kw
    with pytest.raises(ValueError):
        size.size_stack(MODEL, **args)


def test_missing_files_raise():
    with pytest.raises(FileNotFoundError):
        spice.header("tt", 27.0, root="/nonexistent/pdk")
    with pytest.raises(FileNotFoundError):
        pnp.load_card("/nonexistent/pdk")
    with pytest.raises(FileNotFoundError):
        isq.extract_source("tt", 27.0, root="/nonexistent/pdk")


def test_garbled_files_raise():
    text = (CASES / "acm_sweep_garbled.txt").read_text()     # short line, then 'x' in a number
    with pytest.raises(RuntimeError):
        spice.read_table(text, 4)
    with pytest.raises(RuntimeError):
        spice.read_table(" 1.0 2.0 3.0 4.0\n 1.0 2.0 3.0 4.0\n", 4, nrows=3)   # rows missing
    with pytest.raises(RuntimeError):
        spice.read_table(" 1.0 nan 3.0 4.0\n", 4)
    with pytest.raises(ValueError):                      # the card with its IS line removed
        pnp.read_card((CASES / "acm_pnp_card_no_is.spice").read_text())
    with pytest.raises(ValueError):
        pnp.read_card("* no pnp subcircuit here\n")
    with pytest.raises(RuntimeError):
        spice.read_values("a = 1\n", ["a", "b"])         # a figure not printed
    with pytest.raises(RuntimeError):
        spice.read_values("a = 1\na = 2\n", ["a"])       # printed twice
    with pytest.raises(RuntimeError):
        spice.read_values("a = nan\n", ["a"])
