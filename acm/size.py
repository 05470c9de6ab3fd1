"""Stage k (unit nfet W2 L8, M2 = P parallel units, M1 = N_k series units, bulk = M1 source,
legs I_k into the gates, so S2/S1 = P*N_k):

    alpha_k = 1 + P*N_k*(1 + sum_{j>k} I_j / I_k)
    i_f2k   = I_k / (I_SQ(T) * P * W/L)
    VX_k    = n_s(T) * phi_t * F(alpha_k, i_f2k)

with I_SQ and n_s from the source-referenced fit of isq.py at 0, 27 and 70 C (quadratic in T)
and every current ~ T^law (law 0.7: I_SQ ~ mu*T^2 with UTE -1.30, and the generator's current
is c*I_SQ*S). V_EB is the kit's pnp card at I_E = I_1 + .. + I_4 + I_q (pnp.py).

Target 'slope' (default): d(sum VX)/dT = -dV_EB/dT at 27 C. Target 'ptat': sum VX =
-T*dV_EB/dT, which holds only if every VX is PTAT. On the kit it is not, because n_s falls
with T (1.50 at 0 C, 1.45 at 70 C), so a 'ptat' stack is left with a negative slope.
The stages are sized from the bottom. Each takes an equal share of what is left, N_k is
rounded to whole units and its rounding is carried to the stages above.
The ACM VX is about 3 % (5 mV) below ngspice per stage, because the kit's triode M1 carries
about 12 % less than the ACM's i_r1 = i_f2 gives. Its dVX/dT is within 2 % of ngspice's. The
check columns are the stages simulated alone.
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

from . import isq, pnp, spice
from .equations import phi_t, scm_alpha, scm_f

T0, TEMPS, LAW = 27.0, (0.0, 27.0, 70.0), 0.7
N_LIMIT = 1000


def _positive(name, v):
    v = float(v)
    if not (math.isfinite(v) and v > 0):
        raise ValueError(f"{name} must be a positive finite number, got {v!r}")
    return v


class Model:
    """I_SQ(T) and n_s(T) through the fits' points: quadratic for three temperatures, linear for
    two, constant for one (a given I_SQ and n_s)."""

    def __init__(self, fits):
        if not fits:
            raise ValueError("a model needs one fit or more")
        t = [float(fit["temp_c"]) for fit in fits]
        if len(set(t)) != len(t):
            raise ValueError(f"fits at repeated temperatures {t}")
        for fit in fits:
            _positive("isq", fit["isq"])
            _positive("n_s", fit["n_s"])
        degree = min(len(t) - 1, 2)
        self.fits = fits
        self.c_isq = np.polyfit(t, np.log([fit["isq"] for fit in fits]), degree)
        self.c_n = np.polyfit(t, [fit["n_s"] for fit in fits], degree)

    def at(self, temp_c):
        """(I_SQ, n_s) at temp_c."""
        return float(np.exp(np.polyval(self.c_isq, temp_c))), float(np.polyval(self.c_n, temp_c))


def stage(model, n_series, p, i_top, i_thr, law=LAW, temp_c=T0):
    """ACM prediction of one stage at temp_c (currents given at T0, moving as T^law)."""
    i_top = _positive("i_top", i_top)
    if not (n_series >= 1 and p >= 1 and int(p) == p):
        raise ValueError(f"unit counts must be >= 1: N = {n_series!r}, P = {p!r}")
    p, s2 = int(p), p * spice.UNIT_S
    alpha = scm_alpha(spice.UNIT_S / n_series, s2, i_thr, i_top)

    def vx(t):
        i_sq, n_s = model.at(t)
        i_f2 = i_top * ((t + 273.15) / (T0 + 273.15)) ** law / (i_sq * s2)
        return n_s * phi_t(t) * scm_f(alpha, i_f2), i_f2, i_sq, n_s

    v, i_f2, i_sq, n_s = vx(temp_c)
    return {"n_series": n_series, "p": p, "i": i_top, "i_thr": i_thr, "alpha": alpha, "i_f2": i_f2,
            "isq": i_sq, "n_s": n_s, "F": scm_f(alpha, i_f2), "vx": v,
            "dvx_dt": (vx(temp_c + 1.0)[0] - vx(temp_c - 1.0)[0]) / 2.0}


def pnp_target(currents, iq, law=LAW, card=None):
    """V_EB, dV_EB/dT at T0 and the two targets (sum VX for 'ptat', d sum VX/dT for 'slope')."""
    card = card if card is not None else pnp.load_card()
    i_e = sum(currents) + iq
    veb, slope = pnp.veb(i_e, T0, card), pnp.veb_slope(i_e, T0, card, i_exponent=law)
    return {"i_e": i_e, "veb": veb, "veb_slope": slope, "card": card,
            "ptat": -(T0 + 273.15) * slope, "slope": -slope}


def size_stack(model, currents, p=4, target="slope", law=LAW, want=None, stack=None, iq=10e-9,
               card=None):
    """Size N_1..N_4 (or take `stack`); want overrides the target value ('ptat': V, 'slope': V/K)."""
    if len(currents) != 4:
        raise ValueError("four leg currents are needed")
    currents = [_positive(f"I_{k + 1}", current) for k, current in enumerate(currents)]
    if not (math.isfinite(float(iq)) and iq >= 0):
        raise ValueError(f"iq must be zero or positive, got {iq!r}")
    if target not in ("slope", "ptat"):
        raise ValueError(f"target must be 'slope' or 'ptat', got {target!r}")
    if int(p) != p or p < 1:
        raise ValueError(f"P must be a whole number >= 1, got {p!r}")
    if stack is not None and (len(stack) != 4 or any(int(n) != n or n < 1 for n in stack)):
        raise ValueError(f"a stack is four whole unit counts >= 1, got {stack!r}")
    result = pnp_target(currents, iq, law, card)
    goal = result[target] if want is None else _positive("target", want)
    key = "dvx_dt" if target == "slope" else "vx"
    stages, done = [], 0.0
    for k in range(4):
        i_top, i_thr = currents[k], sum(currents[k + 1:])
        share = (goal - done) / (4 - k)

        def miss(n):
            return stage(model, n, p, i_top, i_thr, law)[key] - share

        n_real = float("nan")
        if stack is None:
            if miss(1.0) > 0:
                raise ValueError(f"stage {k + 1}: one M1 unit already gives more than {share:.4g}")
            hi = 2.0
            while miss(hi) < 0:   # widen the bracket only as far as the share needs
                hi *= 2.0
                if hi > N_LIMIT:
                    raise ValueError(f"stage {k + 1}: more than {N_LIMIT} M1 units needed for {share:.4g}")
            n_real = brentq(miss, hi / 2.0 if hi > 2.0 else 1.0, hi, xtol=1e-6)
        n_k = int(stack[k]) if stack is not None else max(1, round(n_real))
        stage_result = stage(model, n_k, p, i_top, i_thr, law)
        stage_result.update({"stage": k + 1, "n_real": n_real})
        stages.append(stage_result)
        done += stage_result[key]
    result.update({"target": target, "goal": goal, "law": law, "p": p, "stages": stages, "iq": iq,
                   "sum_vx": sum(row["vx"] for row in stages),
                   "sum_dvx_dt": sum(row["dvx_dt"] for row in stages)})
    result["vref"] = result["veb"] + result["sum_vx"]
    # VREF over 0..70 C from the model (ideal currents ~T^law), box method on 8 points
    temps = np.arange(0.0, 70.1, 10.0)
    vref = [pnp.veb(result["i_e"] * ((t + 273.15) / (T0 + 273.15)) ** law, t, result["card"])
            + sum(stage(model, row["n_series"], p, row["i"], row["i_thr"], law, t)["vx"] for row in stages)
            for t in temps]
    result["box_ppm"] = (max(vref) - min(vref)) / (np.mean(vref) * 70.0) * 1e6
    return result


def check(result, corner="tt", root=None):
    """Each stage alone in ngspice (bulk = M1 source = 0, its own leg and through current,
    currents ~T^law) at 0, 27 and 70 C; returns {temp_c: [{'vx', 'vg'} per stage]}."""
    def run(t):
        factor = ((t + 273.15) / (T0 + 273.15)) ** result["law"]
        specs = [(row["n_series"], row["p"], row["i"] * factor, row["i_thr"] * factor)
                 for row in result["stages"]]
        return isq.extract_source(corner, t, specs, root, sweep=False)[1]
    with ThreadPoolExecutor(max_workers=2) as pool:   # at most two ngspice at once
        return dict(zip(TEMPS, pool.map(run, TEMPS)))


def fit_line(fit):
    """One line of text that reports a fit (source-referenced, gate-referenced or given)."""
    if fit["kind"] == "source":
        return (f"source-referenced fit at {fit['temp_c']:g} C: I_SQ = {fit['isq'] * 1e9:.1f} nA, n_s = "
                f"{fit['n_s']:.4f}; residual in V_S rms {fit['rms_v'] * 1e3:.2f} mV, max "
                f"{fit['max_v'] * 1e3:.2f} mV ({fit['points']} points, "
                f"V_G {fit['vg'][0]:.3f}..{fit['vg'][-1]:.3f} V)")
    if fit["kind"] == "gate":
        return (f"gate-referenced fit at {fit['temp_c']:g} C: I_SQ = {fit['isq'] * 1e9:.1f} nA, "
                f"n = {fit['n']:.3f}, VT0 = {fit['vt0']:.3f} V, n_s taken as 1; "
                f"residual rms {fit['rms_ln']:.3f} in ln I_D")
    return f"given at {fit['temp_c']:g} C: I_SQ = {fit['isq'] * 1e9:.1f} nA, n_s = {fit['n_s']:.4f}"


def report(result, checks=None):
    unit = "mV/K" if result["target"] == "slope" else "V"
    goal = result["goal"] * 1e3 if result["target"] == "slope" else result["goal"]
    out = [f"pnp W3p40L3p40 at I_E = {result['i_e'] * 1e9:.1f} nA: V_EB = {result['veb']:.4f} V, dV_EB/dT = "
           f"{result['veb_slope'] * 1e3:.3f} mV/K at 27 C (currents ~ T^{result['law']:g})",
           f"target ({result['target']}): "
           + (f"d(sum VX)/dT = {goal:+.3f} {unit}" if result["target"] == "slope"
              else f"sum VX = {goal:.4f} {unit}")
           + f"; the PTAT rule would ask sum VX = {result['ptat']:.4f} V",
           f"stage  N_k  (real)  P  I/nA Ithr/nA  alpha_k   i_f2k   n_s      F   VX/mV  dVX/dT/(mV/K)"
           + ("   ngspice: VX/mV  0..70 C/(mV/K)  V_GB/V" if checks else "")]
    for j, row in enumerate(result["stages"]):
        n_real = f"{row['n_real']:7.2f}" if math.isfinite(row["n_real"]) else "      -"
        line = (f"{row['stage']:5d} {row['n_series']:4d} {n_real} {row['p']:2d} {row['i'] * 1e9:5.1f} "
                f"{row['i_thr'] * 1e9:7.1f} {row['alpha']:8.2f} {row['i_f2']:7.4f} {row['n_s']:5.3f} "
                f"{row['F']:6.3f} {row['vx'] * 1e3:7.2f} {row['dvx_dt'] * 1e3:14.4f}")
        if checks:
            simulated = [checks[t][j]["vx"] for t in TEMPS]
            line += (f" {simulated[1] * 1e3:16.2f} {(simulated[2] - simulated[0]) / 70.0 * 1e3:15.4f} "
                     f"{checks[27.0][j]['vg']:7.3f}")
        out.append(line)
    out.append(f"sum VX = {result['sum_vx']:.4f} V, "
               f"d(sum VX)/dT = {result['sum_dvx_dt'] * 1e3:+.3f} mV/K (ACM); "
               f"VREF = V_EB + sum VX = {result['vref']:.4f} V, dVREF/dT = "
               f"{(result['sum_dvx_dt'] + result['veb_slope']) * 1e3:+.3f} mV/K; box TC 0..70 C "
               f"{result['box_ppm']:.0f} ppm/C (ACM, ideal currents, tt)")
    if checks:
        sums = {t: sum(entry["vx"] for entry in checks[t]) for t in TEMPS}
        out.append(f"ngspice, stages alone: sum VX = {sums[0.0]:.4f} / {sums[27.0]:.4f} / {sums[70.0]:.4f} V "
                   f"at 0 / 27 / 70 C, slope 0..70 C {(sums[70.0] - sums[0.0]) / 70.0 * 1e3:+.3f} mV/K; "
                   f"VREF with the card's V_EB {result['veb'] + sums[27.0]:.4f} V at 27 C")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing of the quotaref SCM PTAT stack (qr_scm) by the ACM.")
    parser.add_argument("--i0", type=float, default=10e-9, help="leg unit current at 27 C, A")
    parser.add_argument("--legs", type=float, nargs=4, default=[1, 1, 1, 1], help="leg ratios i1..i4")
    parser.add_argument("--iq", type=float, default=10e-9, help="direct pnp leg at 27 C, A (qr_mirror: 10 nA)")
    parser.add_argument("--p", type=int, default=4, help="parallel units of every M2")
    parser.add_argument("--law", type=float, default=LAW, help="currents ~ T^law")
    parser.add_argument("--target", choices=("slope", "ptat"), default="slope")
    parser.add_argument("--want", type=float, help="target value instead of the pnp card's (V/K or V)")
    parser.add_argument("--stack", type=int, nargs=4, help="evaluate this N_1..N_4 instead of sizing")
    parser.add_argument("--fit", choices=("source", "gate"), default="source",
                        help="device fit (gate: the superseded gate-referenced fit, 27 C only)")
    parser.add_argument("--no-check", action="store_true", help="do not simulate the stages")
    args = parser.parse_args(argv)
    if args.fit == "gate":
        fits = [isq.extract_gate("tt", T0)]
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:   # at most two ngspice at once
            fits = list(pool.map(lambda t: isq.extract_source("tt", t)[0], TEMPS))
    print("device: unit nfet_g5v0d10v5 W2 L8, tt, bulk 0, ngspice; fit used:")
    for fit in fits:
        print("  " + fit_line(fit))
    result = size_stack(Model(fits), [k * args.i0 for k in args.legs], args.p, args.target, args.law,
                        args.want, args.stack, args.iq)
    print(report(result, None if args.no_check else check(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
