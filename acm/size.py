"""Sizing command for the quotaref SCM PTAT stack (qr_scm). Hand-written.

    python3 -m acm.size            extract the unit device source-referenced (ngspice, tt,
                                   27 C), size the stack, then simulate each proposed stage
                                   alone in the same ngspice run and print its VX beside
    python3 -m acm.size --no-check size only (the extraction still runs ngspice once)

Topology (qr_scm, ports vbat i1 i2 i3 i4 bot vptat): stage k has M2k from g_k (gate = drain,
leg i_k enters there) to x_k, and M1k from x_k to s_k, both on gate g_k, both with bulk s_k
(own p-well); s_1 = bot (the pnp emitter), s_k = x_(k-1), vptat = x_4. Every device is the unit
nfet W2 L8: M2k = P parallel units, M1k = N_k series units, so S2/S1 = P*N_k and

    alpha_k = 1 + P*N_k * (1 + sum_{j>k} i_j / i_k)

i_f2k = i_k / (I_SQ(V_GB) * P * W/L), and with the source-referenced fit of isq.py
VX_k = n_s(V_GB) * phi_t * F(alpha_k, i_f2k); V_GB of the stage solves
V_P(V_GB) = n_s * phi_t * uicm(alpha_k * i_f2k) (M1's source at its bulk).

Targets: VREF = V_EB + sum VX_k with d(VREF)/dT = 0 at 27 C: every VX is PTAT when every level
is constant in temperature, so sum VX = -T0 * dV_EB/dT (the pnp carries i1+..+i4+iq; the bias
moves as T^0.7, I_SQ's law at UTE -1.3). The stages are sized from the bottom: each takes the
share of what is left, N_k is rounded to a whole unit count and its rounding error is carried
into the stages above, so the top stage (the finest step) absorbs the remainder.
"""
import argparse
import math
import sys

from scipy.optimize import brentq

from . import pnp, spice
from .equations import phi_t, scm_dvx_dlni, scm_f, uicm

UNIT_S = spice.UNIT_W / spice.UNIT_L
N_MAX = 200


def _positive(name, v):
    v = float(v)
    if not (math.isfinite(v) and v > 0):
        raise ValueError(f"{name} must be a positive finite number, got {v!r}")
    return v


class ConstantTable:
    """A source table with one (I_SQ, V_P, n_s): V_P moves with V_G at 1/n_s (the ideal case),
    for sizing with given numbers and for tests with a known answer."""

    def __init__(self, isq, n, vt0=0.9):
        self.isq, self.n, self.vt0 = _positive("isq", isq), _positive("n", n), float(vt0)
        self.vg = [0.0, 5.0]

    def at(self, vg):
        return self.isq, (vg - self.vt0) / self.n, self.n


def solve_stage(table, n_series, p_parallel, i_top, i_through, temp_c=27.0):
    """ACM prediction for one stage; returns a dict (VX in volts, V_GB, levels, alpha)."""
    i_top = _positive("i_top", i_top)
    i_thr = float(i_through)
    if not (math.isfinite(i_thr) and i_thr >= 0):
        raise ValueError(f"i_through must be zero or positive, got {i_through!r}")
    if n_series <= 0 or p_parallel <= 0:
        raise ValueError(f"unit counts must be positive: N = {n_series!r}, P = {p_parallel!r}")
    vt = phi_t(temp_c)
    s2 = p_parallel * UNIT_S
    alpha = 1.0 + p_parallel * n_series * (1.0 + i_thr / i_top)

    def res(vg):
        isq, vp, n = table.at(vg)
        return vp - n * vt * uicm(alpha * i_top / (isq * s2))

    lo, hi = table.vg[0], table.vg[-1]
    if res(lo) * res(hi) > 0:
        raise ValueError(f"no gate voltage in {lo}..{hi} V carries {i_top!r} A at N = {n_series}")
    vg = brentq(res, lo, hi, xtol=1e-7)
    isq, vp, n = table.at(vg)
    i_f2 = i_top / (isq * s2)
    f = scm_f(alpha, i_f2)
    return {"vg": vg, "isq": isq, "n": n, "i_f2": i_f2, "alpha": alpha, "F": f,
            "vx": n * vt * f, "n_series": n_series, "p": p_parallel}


def size_stack(table, i0=10e-9, legs=(1, 1, 1, 1), iq=0.0, p_parallel=4, temp_c=27.0,
               card=None, pnp_units=1, sum_vx=None):
    """Size N_1..N_4; sum_vx (V) overrides the target that the pnp card gives."""
    if len(legs) != 4:
        raise ValueError("four leg ratios are needed")
    for k, x in enumerate(legs):
        _positive(f"leg {k + 1}", x)
    i0 = _positive("i0", i0)
    if not (math.isfinite(float(iq)) and iq >= 0):
        raise ValueError(f"iq must be zero or positive, got {iq!r}")
    if int(p_parallel) != p_parallel or p_parallel < 1:
        raise ValueError(f"P must be a whole number >= 1, got {p_parallel!r}")
    card = card if card is not None else pnp.load_card()
    currents = [k * i0 for k in legs]
    i_e = sum(currents) + iq
    veb = pnp.veb(i_e, temp_c, card, pnp_units)
    slope = pnp.veb_slope(i_e, temp_c, card, pnp_units, i_exponent=0.7)
    target = -(temp_c + 273.15) * slope if sum_vx is None else _positive("sum_vx", sum_vx)
    stages, done = [], 0.0
    for k in range(4):
        i_top, i_thr = currents[k], sum(currents[k + 1:])
        want = (target - done) / (4 - k)

        def miss(n):
            return solve_stage(table, n, p_parallel, i_top, i_thr, temp_c)["vx"] - want

        if miss(1.0) > 0:
            raise ValueError(f"stage {k + 1}: one M1 unit already gives more than {want:.4f} V")
        if miss(N_MAX) < 0:
            raise ValueError(f"stage {k + 1}: {N_MAX} M1 units give less than {want:.4f} V")
        n_real = brentq(miss, 1.0, N_MAX, xtol=1e-6)
        n_k = max(1, round(n_real))
        st = solve_stage(table, n_k, p_parallel, i_top, i_thr, temp_c)
        up = solve_stage(table, n_k + 1, p_parallel, i_top, i_thr, temp_c)
        st.update({"stage": k + 1, "i": i_top, "i_thr": i_thr, "n_real": n_real,
                   "dvx_dn": up["vx"] - st["vx"],
                   # all currents of the stage scaled together: d(VX)/d ln I
                   "dvx_dlni": st["n"] * scm_dvx_dlni(st["alpha"], st["i_f2"], temp_c)})
        stages.append(st)
        done += st["vx"]
    return {"i_e": i_e, "veb": veb, "veb_slope": slope, "sum_vx_target": target,
            "sum_vx": done, "vref": veb + done, "stages": stages, "p": p_parallel}


def check_stages(result, corner="tt", temp_c=27.0):
    """Simulate each sized stage alone (bulk = M1 source = 0, its real i_k and through
    current) with a fresh extraction in the same run; returns (table, checks)."""
    from . import isq
    specs = [(s["n_series"], s["p"], s["i"], s["i_thr"]) for s in result["stages"]]
    return isq.extract_source(corner, temp_c, specs)


def report(r, checks=None):
    out = [f"pnp emitter current {r['i_e'] * 1e9:.1f} nA: V_EB = {r['veb']:.4f} V, "
           f"dV_EB/dT = {r['veb_slope'] * 1e3:.3f} mV/K (bias ~ T^0.7)",
           f"target sum VX = {r['sum_vx_target']:.4f} V at 27 C; units nfet W{spice.UNIT_W:g} "
           f"L{spice.UNIT_L:g}, M2 = P = {r['p']} parallel, M1 = N series",
           "stage  N  (real)  P  I/nA  Ithr/nA  V_GB/V   i_f2    alpha    n_s     F    VX/mV"
           "  dVX/dN/mV  dVX/dlnI/mV" + ("  VX ngspice/mV" if checks else "")]
    for j, s in enumerate(r["stages"]):
        line = (f"{s['stage']:5d} {s['n_series']:3d} {s['n_real']:6.2f} {s['p']:3d} {s['i'] * 1e9:5.1f} "
                f"{s['i_thr'] * 1e9:7.1f} {s['vg']:8.4f} {s['i_f2']:7.4f} {s['alpha']:8.2f} "
                f"{s['n']:6.3f} {s['F']:6.3f} {s['vx'] * 1e3:7.2f} {s['dvx_dn'] * 1e3:9.2f} "
                f"{s['dvx_dlni'] * 1e3:11.2f}")
        if checks:
            line += f" {checks[j]['vx'] * 1e3:12.2f}"
        out.append(line)
    out.append(f"sum VX = {r['sum_vx']:.4f} V (ACM); VREF = V_EB + sum VX = {r['vref']:.4f} V")
    if checks:
        sim = sum(c["vx"] for c in checks)
        out.append(f"stages simulated alone (ngspice, same currents, bulk = M1 source): "
                   f"sum VX = {sim:.4f} V, VREF = {r['veb'] + sim:.4f} V with the ACM V_EB")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--i0", type=float, default=10e-9, help="leg unit current, A")
    ap.add_argument("--legs", type=float, nargs=4, default=[1, 1, 1, 1], help="leg ratios i1..i4")
    ap.add_argument("--iq", type=float, default=0.0, help="direct pnp leg, A")
    ap.add_argument("--p", type=int, default=4, help="parallel units of every M2")
    ap.add_argument("--sum-vx", type=float, help="target sum VX, V (else from the pnp card)")
    ap.add_argument("--isq", type=float, help="constant I_SQ, A (with --n): no extraction")
    ap.add_argument("--n", type=float, help="constant source slope factor n_s (with --isq)")
    ap.add_argument("--no-check", action="store_true", help="do not simulate the sized stages")
    a = ap.parse_args(argv)
    if (a.isq is None) != (a.n is None):
        ap.error("--isq and --n go together")
    from . import isq
    if a.isq is not None:
        table = ConstantTable(a.isq, a.n)
        print(f"given I_SQ = {a.isq * 1e9:.1f} nA, n_s = {a.n:.3f}")
    else:
        table, _ = isq.extract_source("tt", 27.0)
        print(f"extracted source-referenced (ngspice, tt, 27 C, unit W2 L8, bulk 0): V_G "
              f"{table.vg[0]:.3f}..{table.vg[-1]:.3f} V, fit residual max "
              f"{table.max_v.max() * 1e3:.2f} mV")
    r = size_stack(table, a.i0, tuple(a.legs), a.iq, a.p, sum_vx=a.sum_vx)
    print(f"  at the stages' V_GB: " + "; ".join(
        f"{s['vg']:.3f} V: I_SQ {s['isq'] * 1e9:.1f} nA, n_s {s['n']:.3f}" for s in r["stages"]))
    checks = None
    if not a.no_check:
        _, checks = check_stages(r)
    print(report(r, checks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
