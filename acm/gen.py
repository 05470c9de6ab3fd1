"""The NMOS pair MA, MB at equal current density copies VEB(Q1) to the node x, so the SCM of
M1G (triode, x down to en) and M2G (diode, source x) holds delta VEB of the two pnp sites:

    n_s(T)*phi_t*F(alpha_G, i_f2G) = VEB(K*I0 on 1 unit) - VEB(2*I0 on N units)
    alpha_G = 1 + (S2G/S1G)*(1 + I_B/I_C) = 1 + 2*S2G/S1G
    i_f2G   = I0 / (I_SQ(T)*S2G)
    S       = (p/s)*W/L for p parallel paths of s units in series

I0 is solved over ln I0 in 1 pA..10 uA at each temperature. The slope of the SCM there is
g = n_s*phi_t*(sqrt(1 + alpha_G*i_f2G) - sqrt(1 + i_f2G))/2 per e-fold of I0, and the law of
the current is m = ln(I0(70 C)/I0(0 C)) / ln(343.15/273.15). I_SQ and n_s come from the
source-referenced fit of the unit at the MOS corner asked for, while the pnp card is taken at
its typical numbers at every corner.

The check columns are the SCM alone in ngspice on ideal currents (I0 into M2G, I0 into x,
bulk = M1G source), its VX swept over the bracket and the loop closed on the card's delta
VEB. The ACM is far off for this SCM. For N = 24, K = 2, W1 L20, M2G 2 x 1 and M1G 9 x 11 at
tt it gives I0 1.4..1.9 times the check's (70 and 0 C) and a rise of 0.95 against 1.27. Its
VX is 5..13 mV low at a given I0, mostly because the kit's series path of M1G carries 9..13 %
less than 1/s of a unit. Size the loop from the check columns, not from the ACM's.
"""
import argparse
import math
import numbers
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import brentq

from . import isq, pnp, size, spice
from .equations import phi_t, scm_alpha, scm_f, scm_g

I0_LO, I0_HI = 1e-12, 1e-5
TEMPS = (0.0, 27.0, 70.0)
SWEEP_STEP = 0.05                 # in ln I0 of the ngspice check, 323 points over the bracket


def _real(v):
    return isinstance(v, numbers.Real) and not isinstance(v, bool)


def _whole(name, v):
    if not (_real(v) and math.isfinite(v) and v >= 1 and int(v) == v):
        raise ValueError(f"{name} must be a whole number >= 1, got {v!r}")
    return int(v)


def device_ratio(unit, paths):
    """Aspect ratio (p/s)*W/L of p parallel paths of s units in series."""
    w, l = spice.unit_size(unit)
    try:
        p, s = paths
    except (TypeError, ValueError) as e:
        raise ValueError(f"a device is (parallel, series), got {paths!r}") from e
    return _whole("parallel paths", p) / _whole("units in series", s) * w / l


def sizes(n, k, unit, m1, m2):
    """Checked sizes of the loop: N, K, S1G, S2G and alpha_G."""
    n, k = _whole("N", n), _whole("K", k)
    s1, s2 = device_ratio(unit, m1), device_ratio(unit, m2)
    return {"n": n, "k": k, "unit": spice.unit_size(unit), "m1": tuple(m1), "m2": tuple(m2),
            "s1": s1, "s2": s2, "alpha": scm_alpha(s1, s2, 1.0, 1.0)}


def _device(device, temp_c):
    i_sq, n_s = (float(x) for x in device(temp_c))
    if not (math.isfinite(i_sq) and i_sq > 0 and math.isfinite(n_s) and n_s > 0):
        raise ValueError(f"I_SQ and n_s at {temp_c:g} C must be positive, got {i_sq!r}, {n_s!r}")
    return i_sq, n_s


def solve(temp_c, n, k, unit, m1, m2, device, card=None):
    """Operating point of the loop at temp_c; device(temp_c) returns (I_SQ, n_s) of the unit."""
    sizing = sizes(n, k, unit, m1, m2)
    card = pnp.check_card(card if card is not None else pnp.load_card())
    i_sq, n_s = _device(device, temp_c)
    vt, s2, alpha = phi_t(temp_c), sizing["s2"], sizing["alpha"]

    def dveb(i0):
        return pnp.delta_veb(sizing["k"] * i0, 1, 2.0 * i0, sizing["n"], temp_c, card)

    def miss(x):
        i0 = math.exp(x)
        return n_s * vt * scm_f(alpha, i0 / (i_sq * s2)) - dveb(i0)

    lo, hi = math.log(I0_LO), math.log(I0_HI)
    miss_low, miss_high = miss(lo), miss(hi)
    if not (miss_low < 0.0 < miss_high):
        raise ValueError(f"no loop solution for I0 in {I0_LO:g}..{I0_HI:g} A at {temp_c:g} C: "
                         f"VX_G - delta VEB is {miss_low * 1e3:+.2f} mV at the low end and "
                         f"{miss_high * 1e3:+.2f} mV at the high end")
    i0 = math.exp(brentq(miss, lo, hi, xtol=1e-12, rtol=1e-14, maxiter=500))
    i_f2 = i0 / (i_sq * s2)
    return {"temp_c": float(temp_c), "i0": i0, "isq": i_sq, "n_s": n_s, "i_f2": i_f2,
            "alpha": alpha, "F": scm_f(alpha, i_f2), "g": scm_g(temp_c, alpha, i_f2, n_s),
            "dveb": dveb(i0), "i_unit": 2.0 * i0 / sizing["n"]}


def table(n, k, unit, m1, m2, device, card=None, temps=TEMPS):
    """solve() at each temperature, the rise I0(last)/I0(first) and its law exponent."""
    t = [float(temp) for temp in temps]
    if (len(t) < 2 or any(not math.isfinite(temp) for temp in t)
            or any(high <= low for low, high in zip(t, t[1:]))):
        raise ValueError(f"temperatures must be two or more, finite and rising, got {temps!r}")
    card = card if card is not None else pnp.load_card()
    rows = [solve(temp, n, k, unit, m1, m2, device, card) for temp in t]
    rise = rows[-1]["i0"] / rows[0]["i0"]
    law = math.log(rise) / math.log((t[-1] + 273.15) / (t[0] + 273.15))
    return {"sizes": sizes(n, k, unit, m1, m2), "rows": rows, "rise": rise, "law": law}


def crossing(i, vx, dveb):
    """I0 where the swept VX first rises through delta VEB, by linear interpolation in ln I0,
    and the slope dVX/dln(I0) of that segment."""
    i, vx, dveb = (np.asarray(v, float) for v in (i, vx, dveb))
    if not (i.ndim == 1 and i.shape == vx.shape == dveb.shape and i.size >= 2):
        raise ValueError("a sweep needs I0, VX and delta VEB of one length, two points or more")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(vx)) and np.all(np.isfinite(dveb))):
        raise ValueError("sweep holds a non-finite number")
    if not (np.all(i > 0) and np.all(np.diff(i) > 0)):
        raise ValueError("sweep currents must be positive and rising")
    miss = vx - dveb
    rises = np.nonzero((miss[:-1] < 0) & (miss[1:] >= 0))[0]
    if rises.size == 0:
        raise ValueError(f"VX never rises through delta VEB in {i[0]:g}..{i[-1]:g} A")
    j = int(rises[0])
    x = np.log(i[j:j + 2])
    x0 = x[0] - miss[j] * (x[1] - x[0]) / (miss[j + 1] - miss[j])
    return math.exp(x0), float((vx[j + 1] - vx[j]) / (x[1] - x[0]))


def sweep_deck(sizing, corner, temp_c, root=None):
    """ngspice deck of the SCM alone on ideal currents, I0 swept in ln I0 over the bracket."""
    w, l = sizing["unit"]
    lo, hi = math.log(I0_LO), math.log(I0_HI)
    lines = [f"* acm generator SCM of nfet_g5v0d10v5 W{w:g} L{l:g}, ideal currents, I0 swept"]
    lines += spice.header(corner, temp_c, root)
    lines += ["vlx lx 0 0", "bc 0 ns i = exp(v(lx))", "bx 0 x i = exp(v(lx))"]
    lines += spice.scm_lines("g", "ns", "x", "0", "0", sizing["m1"], sizing["m2"], sizing["unit"])
    lines += [".control", f"dc vlx {lo:.6f} {hi:.6f} {SWEEP_STEP}", "let gen_i = exp(v(lx))",
              "let gen_vx = v(x)", "wrdata gen_sweep.txt gen_i gen_vx", ".endc", ".end"]
    return "\n".join(lines) + "\n", int(round((hi - lo) / SWEEP_STEP)) + 1


def check(sizing, corner="tt", card=None, root=None, temps=TEMPS):
    """The SCM alone in ngspice (bulk = M1G source, both currents ideal and equal to I0) at each
    temperature, the loop closed on the card's delta VEB: [{'temp_c', 'i0', 'g'}]."""
    card = pnp.check_card(card if card is not None else pnp.load_card())

    def run(t):
        deck, rows = sweep_deck(sizing, corner, t, root)
        _, files = spice.run(deck, ["gen_sweep.txt"])
        data = spice.read_table(files["gen_sweep.txt"], 4, rows)   # columns lx, I0, lx, VX
        i, vx = data[:, 1], data[:, 3]
        dveb = [pnp.delta_veb(sizing["k"] * current, 1, 2.0 * current, sizing["n"], t, card)
                for current in i]
        i0, g = crossing(i, vx, dveb)
        return {"temp_c": float(t), "i0": i0, "g": g}

    # at most two ngspice at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(run, temps))


def report(result, corner, checks=None):
    sizing = result["sizes"]
    w, l = sizing["unit"]
    out = [f"unit nfet_g5v0d10v5 W{w:g} L{l:g} ({corner}); M2G {sizing['m2'][0]} parallel x "
           f"{sizing['m2'][1]} series (S2G = {sizing['s2']:.4g}), M1G {sizing['m1'][0]} x {sizing['m1'][1]} "
           f"(S1G = {sizing['s1']:.4g}); N = {sizing['n']}, K = {sizing['k']}; pnp card at typical",
           "  T/C   I0/nA  I_SQ/nA    n_s  i_f2G  alpha_G      F  g/(mV/e)  dVEB/mV  I_en/nA a unit"
           + ("   ngspice: I0/nA  g/(mV/e)" if checks else "")]
    for j, row in enumerate(result["rows"]):
        line = (f"{row['temp_c']:5.0f} {row['i0'] * 1e9:7.3f} {row['isq'] * 1e9:8.1f} {row['n_s']:6.4f} "
                f"{row['i_f2']:6.3f} {row['alpha']:8.3f} {row['F']:6.3f} {row['g'] * 1e3:9.2f} "
                f"{row['dveb'] * 1e3:8.3f} {row['i_unit'] * 1e9:15.3f}")
        if checks:
            line += f" {checks[j]['i0'] * 1e9:16.3f} {checks[j]['g'] * 1e3:9.2f}"
        out.append(line)
    t0, t1 = result["rows"][0]["temp_c"], result["rows"][-1]["temp_c"]
    out.append(f"ACM: rise I0({t1:g})/I0({t0:g}) = {result['rise']:.4f}, law m = {result['law']:.3f}")
    if checks:
        rise = checks[-1]["i0"] / checks[0]["i0"]
        law = math.log(rise) / math.log((t1 + 273.15) / (t0 + 273.15))
        out.append(f"ngspice, the SCM alone on ideal currents and the card's delta VEB: rise "
                   f"{rise:.4f}, law m = {law:.3f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Current I0 of the self-biased generator qr_igen by the ACM.")
    parser.add_argument("--n", type=int, required=True, help="pnp units on en")
    parser.add_argument("--k", type=int, required=True, help="PMOS units of I0 into Q1's branch")
    parser.add_argument("--unit", type=float, nargs=2, required=True, metavar=("W", "L"),
                        help="unit nfet, um")
    parser.add_argument("--m1", type=int, nargs=2, required=True, metavar=("P", "S"),
                        help="M1G: parallel paths, units in series")
    parser.add_argument("--m2", type=int, nargs=2, required=True, metavar=("P", "S"),
                        help="M2G: parallel paths, units in series")
    parser.add_argument("--corner", choices=spice.CORNERS, default="tt")
    parser.add_argument("--no-check", action="store_true", help="do not simulate the SCM")
    args = parser.parse_args(argv)
    try:
        sizing = sizes(args.n, args.k, args.unit, args.m1, args.m2)
    except ValueError as e:
        parser.error(str(e))

    # at most two ngspice at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        fits = list(pool.map(lambda t: isq.extract_source(args.corner, t, unit=args.unit)[0], TEMPS))
    for fit in fits:
        print(size.fit_line(fit))
    try:
        result = table(args.n, args.k, args.unit, args.m1, args.m2, size.Model(fits).at)
        checks = None if args.no_check else check(sizing, args.corner)
    except ValueError as e:
        print(f"acm.gen: {e}", file=sys.stderr)
        return 1
    print(report(result, args.corner, checks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
