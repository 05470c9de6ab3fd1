"""Sizing of the quotaref SCM PTAT stack (qr_scm) by the ACM.

Stage k (unit nfet W2 L8, M2 = P parallel units, M1 = N_k series units, bulk = M1 source,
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
        t = [float(f["temp_c"]) for f in fits]
        if len(set(t)) != len(t):
            raise ValueError(f"fits at repeated temperatures {t}")
        for f in fits:
            _positive("isq", f["isq"])
            _positive("n_s", f["n_s"])
        deg = min(len(t) - 1, 2)
        self.fits = fits
        self.c_isq = np.polyfit(t, np.log([f["isq"] for f in fits]), deg)
        self.c_n = np.polyfit(t, [f["n_s"] for f in fits], deg)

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
    currents = [_positive(f"I_{k + 1}", c) for k, c in enumerate(currents)]
    if not (math.isfinite(float(iq)) and iq >= 0):
        raise ValueError(f"iq must be zero or positive, got {iq!r}")
    if target not in ("slope", "ptat"):
        raise ValueError(f"target must be 'slope' or 'ptat', got {target!r}")
    if int(p) != p or p < 1:
        raise ValueError(f"P must be a whole number >= 1, got {p!r}")
    if stack is not None and (len(stack) != 4 or any(int(n) != n or n < 1 for n in stack)):
        raise ValueError(f"a stack is four whole unit counts >= 1, got {stack!r}")
    r = pnp_target(currents, iq, law, card)
    goal = r[target] if want is None else _positive("target", want)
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
        st = stage(model, n_k, p, i_top, i_thr, law)
        st.update({"stage": k + 1, "n_real": n_real})
        stages.append(st)
        done += st[key]
    r.update({"target": target, "goal": goal, "law": law, "p": p, "stages": stages, "iq": iq,
              "sum_vx": sum(s["vx"] for s in stages), "sum_dvx_dt": sum(s["dvx_dt"] for s in stages)})
    r["vref"] = r["veb"] + r["sum_vx"]
    # VREF over 0..70 C from the model (ideal currents ~T^law), box method on 8 points
    ts = np.arange(0.0, 70.1, 10.0)
    vref = [pnp.veb(r["i_e"] * ((t + 273.15) / (T0 + 273.15)) ** law, t, r["card"])
            + sum(stage(model, s["n_series"], p, s["i"], s["i_thr"], law, t)["vx"] for s in stages)
            for t in ts]
    r["box_ppm"] = (max(vref) - min(vref)) / (np.mean(vref) * 70.0) * 1e6
    return r


def check(r, corner="tt", root=None):
    """Each stage alone in ngspice (bulk = M1 source = 0, its own leg and through current,
    currents ~T^law) at 0, 27 and 70 C; returns {temp_c: [{'vx', 'vg'} per stage]}."""
    def run(t):
        f = ((t + 273.15) / (T0 + 273.15)) ** r["law"]
        specs = [(s["n_series"], s["p"], s["i"] * f, s["i_thr"] * f) for s in r["stages"]]
        return isq.extract_source(corner, t, specs, root, sweep=False)[1]
    with ThreadPoolExecutor(max_workers=2) as ex:   # at most two ngspice at once
        return dict(zip(TEMPS, ex.map(run, TEMPS)))


def fit_line(f):
    """One line of text that reports the fit f (source-referenced, gate-referenced or given)."""
    if f["kind"] == "source":
        return (f"source-referenced fit at {f['temp_c']:g} C: I_SQ = {f['isq'] * 1e9:.1f} nA, n_s = "
                f"{f['n_s']:.4f}; residual in V_S rms {f['rms_v'] * 1e3:.2f} mV, max "
                f"{f['max_v'] * 1e3:.2f} mV ({f['points']} points, V_G {f['vg'][0]:.3f}..{f['vg'][-1]:.3f} V)")
    if f["kind"] == "gate":
        return (f"gate-referenced fit at {f['temp_c']:g} C: I_SQ = {f['isq'] * 1e9:.1f} nA, n = {f['n']:.3f}"
                f", VT0 = {f['vt0']:.3f} V, n_s taken as 1; residual rms {f['rms_ln']:.3f} in ln I_D")
    return f"given at {f['temp_c']:g} C: I_SQ = {f['isq'] * 1e9:.1f} nA, n_s = {f['n_s']:.4f}"


def report(r, checks=None):
    unit = "mV/K" if r["target"] == "slope" else "V"
    goal = r["goal"] * 1e3 if r["target"] == "slope" else r["goal"]
    out = [f"pnp W3p40L3p40 at I_E = {r['i_e'] * 1e9:.1f} nA: V_EB = {r['veb']:.4f} V, dV_EB/dT = "
           f"{r['veb_slope'] * 1e3:.3f} mV/K at 27 C (currents ~ T^{r['law']:g})",
           f"target ({r['target']}): " + (f"d(sum VX)/dT = {goal:+.3f} {unit}" if r["target"] == "slope"
                                          else f"sum VX = {goal:.4f} {unit}")
           + f"; the PTAT rule would ask sum VX = {r['ptat']:.4f} V",
           f"stage  N_k  (real)  P  I/nA Ithr/nA  alpha_k   i_f2k   n_s      F   VX/mV  dVX/dT/(mV/K)"
           + ("   ngspice: VX/mV  0..70 C/(mV/K)  V_GB/V" if checks else "")]
    for j, s in enumerate(r["stages"]):
        n_real = f"{s['n_real']:7.2f}" if math.isfinite(s["n_real"]) else "      -"
        line = (f"{s['stage']:5d} {s['n_series']:4d} {n_real} {s['p']:2d} {s['i'] * 1e9:5.1f} "
                f"{s['i_thr'] * 1e9:7.1f} {s['alpha']:8.2f} {s['i_f2']:7.4f} {s['n_s']:5.3f} {s['F']:6.3f} "
                f"{s['vx'] * 1e3:7.2f} {s['dvx_dt'] * 1e3:14.4f}")
        if checks:
            c = [checks[t][j]["vx"] for t in TEMPS]
            line += f" {c[1] * 1e3:16.2f} {(c[2] - c[0]) / 70.0 * 1e3:15.4f} {checks[27.0][j]['vg']:7.3f}"
        out.append(line)
    out.append(f"sum VX = {r['sum_vx']:.4f} V, d(sum VX)/dT = {r['sum_dvx_dt'] * 1e3:+.3f} mV/K (ACM); "
               f"VREF = V_EB + sum VX = {r['vref']:.4f} V, dVREF/dT = "
               f"{(r['sum_dvx_dt'] + r['veb_slope']) * 1e3:+.3f} mV/K; box TC 0..70 C "
               f"{r['box_ppm']:.0f} ppm/C (ACM, ideal currents, tt)")
    if checks:
        sim = {t: sum(c["vx"] for c in checks[t]) for t in TEMPS}
        out.append(f"ngspice, stages alone: sum VX = {sim[0.0]:.4f} / {sim[27.0]:.4f} / {sim[70.0]:.4f} V "
                   f"at 0 / 27 / 70 C, slope 0..70 C {(sim[70.0] - sim[0.0]) / 70.0 * 1e3:+.3f} mV/K; "
                   f"VREF with the card's V_EB {r['veb'] + sim[27.0]:.4f} V at 27 C")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--i0", type=float, default=10e-9, help="leg unit current at 27 C, A")
    ap.add_argument("--legs", type=float, nargs=4, default=[1, 1, 1, 1], help="leg ratios i1..i4")
    ap.add_argument("--iq", type=float, default=10e-9, help="direct pnp leg at 27 C, A (qr_mirror: 10 nA)")
    ap.add_argument("--p", type=int, default=4, help="parallel units of every M2")
    ap.add_argument("--law", type=float, default=LAW, help="currents ~ T^law")
    ap.add_argument("--target", choices=("slope", "ptat"), default="slope")
    ap.add_argument("--want", type=float, help="target value instead of the pnp card's (V/K or V)")
    ap.add_argument("--stack", type=int, nargs=4, help="evaluate this N_1..N_4 instead of sizing")
    ap.add_argument("--fit", choices=("source", "gate"), default="source",
                    help="device fit (gate: the superseded gate-referenced fit, 27 C only)")
    ap.add_argument("--no-check", action="store_true", help="do not simulate the stages")
    a = ap.parse_args(argv)
    if a.fit == "gate":
        fits = [isq.extract_gate("tt", T0)]
    else:
        with ThreadPoolExecutor(max_workers=2) as ex:   # at most two ngspice at once
            fits = list(ex.map(lambda t: isq.extract_source("tt", t)[0], TEMPS))
    print("device: unit nfet_g5v0d10v5 W2 L8, tt, bulk 0, ngspice; fit used:")
    for f in fits:
        print("  " + fit_line(f))
    r = size_stack(Model(fits), [k * a.i0 for k in a.legs], a.p, a.target, a.law, a.want, a.stack, a.iq)
    print(report(r, None if a.no_check else check(r)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
