"""Sizing command for the quotaref SCM PTAT stack. Hand-written.

    python3 -m acm.size                 extract I_SQ with ngspice (tt, 27 C), then size
    python3 -m acm.size --isq-m2 3.2e-7 --isq-m1 2.5e-7    size with given specific currents

Targets: VREF = V_EB + sum_k VX_k, and d(VREF)/dT = 0 at 27 C. With every inversion level
constant in temperature (all currents copies of the generator's I0 ~ I_SQ), each VX_k is PTAT,
so sum VX(T0) = -T0 * dV_EB/dT. The emitter current of the pnp is the sum of the stack legs
plus the direct leg iq. Each stage takes an equal share F = sum VX / (4 * phi_t), and

    alpha_k = 1 + (S2/S1_k) * (1 + sum_{j>k} I_j / I_k)     (stage 1 is at the bottom)

fixes S1_k for the chosen M2 (parallel unit devices) and M1 width (a series chain of units,
each at most 20 um long). The lengths are rounded to 0.01 um and the realised figures printed.
"""
import argparse
import math
import sys

from scipy.optimize import brentq

from . import pnp
from .equations import phi_t, scm_alpha, scm_dvx_dlni, scm_f

LMAX = 20.0  # longest single device of the kit's model bins, um


def chain(l_total):
    """Split a length into the fewest equal devices no longer than LMAX (0.01 um grid)."""
    n = max(1, math.ceil(l_total / LMAX - 1e-9))
    return n, round(l_total / n, 2)


def size_stack(isq_m2, isq_m1, i0=10e-9, legs=(1, 1, 1, 1), iq=0.0, m2=(2.0, 8.0, 4), m1_w=1.0,
               temp_c=27.0, card=None, pnp_units=1):
    if len(legs) != 4 or min(legs) <= 0:
        raise ValueError("four positive leg ratios are needed")
    for name, v in (("isq_m2", isq_m2), ("isq_m1", isq_m1), ("i0", i0)):
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise ValueError(f"{name} must be a positive number, got {v!r}")
    card = card or pnp.load_card()
    w2, l2, n2 = m2
    s2 = n2 * w2 / l2
    currents = [k * i0 for k in legs]
    i_e = sum(currents) + iq
    vt = phi_t(temp_c)
    veb = pnp.veb(i_e, temp_c, card, pnp_units)
    slope = pnp.veb_slope(i_e, temp_c, card, pnp_units, i_exponent=0.7)  # I_SQ ~ T^0.7 (UTE -1.3)
    t0 = temp_c + 273.15
    sum_vx = -t0 * slope
    f_each = sum_vx / vt / 4.0
    stages = []
    for k in range(4):
        i_top = currents[k]
        i_thr = sum(currents[k + 1:])
        i_f2 = i_top / (isq_m2 * s2)
        alpha = brentq(lambda a: scm_f(a, i_f2) - f_each, 1.0 + 1e-9, 1e9)
        # the ratio of specific currents: I_S2/I_S1 = (isq_m2*S2)/(isq_m1*S1)
        ratio = (alpha - 1.0) / (1.0 + i_thr / i_top)      # = I_S2 / I_S1
        s1 = isq_m2 * s2 / (isq_m1 * ratio)
        n1, l1 = chain(m1_w / s1)
        s1_real = m1_w / (n1 * l1)
        a_real = 1.0 + (isq_m2 * s2) / (isq_m1 * s1_real) * (1.0 + i_thr / i_top)
        f_real = scm_f(a_real, i_f2)
        stages.append({"stage": k + 1, "i_na": i_top * 1e9, "i_thr_na": i_thr * 1e9, "i_f2": i_f2,
                       "alpha": a_real, "F": f_real, "vx_mv": 1e3 * vt * f_real,
                       "m1": (n1, m1_w, l1), "m2": (n2, w2, l2), "i_f1": a_real * i_f2,
                       "dvx_dlni_mv": 1e3 * scm_dvx_dlni(a_real, i_f2, temp_c)})
    total = sum(s["vx_mv"] for s in stages) * 1e-3
    return {"i_e_na": i_e * 1e9, "veb_v": veb, "veb_slope_mv_k": slope * 1e3,
            "sum_vx_target_v": sum_vx, "sum_vx_v": total, "vref_v": veb + total,
            "f_target": f_each, "stages": stages,
            "dvref_dlni0_mv": sum(s["dvx_dlni_mv"] for s in stages)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--i0", type=float, default=10e-9, help="leg unit current, A")
    ap.add_argument("--legs", type=float, nargs=4, default=[1, 1, 1, 1], help="leg ratios i1..i4")
    ap.add_argument("--iq", type=float, default=0.0, help="direct pnp leg, A")
    ap.add_argument("--isq-m2", type=float, help="I_SQ of the M2 unit (W2/L2), A; else extracted")
    ap.add_argument("--isq-m1", type=float, help="I_SQ of the M1 unit (M1W/20), A; else extracted")
    ap.add_argument("--m2", type=float, nargs=3, default=[2.0, 8.0, 4], metavar=("W", "L", "N"))
    ap.add_argument("--m1w", type=float, default=1.0)
    a = ap.parse_args(argv)
    m2 = (a.m2[0], a.m2[1], int(a.m2[2]))
    if a.isq_m2 is None or a.isq_m1 is None:
        from . import isq
        e2 = isq.extract("nmos", m2[0], m2[1])
        e1 = isq.extract("nmos", a.m1w, LMAX)
        a.isq_m2 = a.isq_m2 or e2["isq"]
        a.isq_m1 = a.isq_m1 or e1["isq"]
        print(f"extracted (ngspice, tt, 27 C): I_SQ(W{m2[0]}/L{m2[1]}) = {e2['isq']*1e9:.1f} nA, "
              f"n = {e2['n']:.3f}; I_SQ(W{a.m1w}/L{LMAX}) = {e1['isq']*1e9:.1f} nA, n = {e1['n']:.3f}")
    r = size_stack(a.isq_m2, a.isq_m1, a.i0, tuple(a.legs), a.iq, m2, a.m1w)
    print(f"pnp emitter current {r['i_e_na']:.1f} nA: V_EB = {r['veb_v']:.4f} V, "
          f"slope {r['veb_slope_mv_k']:.3f} mV/K (bias ~ T^0.7)")
    print(f"target sum VX = {r['sum_vx_target_v']:.4f} V at 27 C, F = {r['f_target']:.3f} per stage")
    print("stage  I/nA  Ithr/nA  i_f2    i_f1   alpha     F     VX/mV  dVX/dlnI/mV  M1 (n x W/L)      M2 (n x W/L)")
    for s in r["stages"]:
        print(f"{s['stage']:5d} {s['i_na']:5.1f} {s['i_thr_na']:8.1f} {s['i_f2']:6.4f} {s['i_f1']:6.3f} "
              f"{s['alpha']:7.2f} {s['F']:6.3f} {s['vx_mv']:8.2f} {s['dvx_dlni_mv']:9.2f}    "
              f"{s['m1'][0]} x {s['m1'][1]}/{s['m1'][2]:<8} {s['m2'][0]} x {s['m2'][1]}/{s['m2'][2]}")
    print(f"sum VX = {r['sum_vx_v']:.4f} V; VREF (ACM) = {r['vref_v']:.4f} V; "
          f"dVREF/dln(I0) = {r['dvref_dlni0_mv']:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
