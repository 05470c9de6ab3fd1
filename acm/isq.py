"""Specific current per square I_SQ, slope factor n and VT0 of the kit's g5v0d10v5 devices.

Hand-written. A diode-connected device (gate = drain, source = bulk = 0) is swept in ngspice
with the kit's models, and the ACM current
    I_D = I_S * (i_f - i_r),  (V_P - V_S,D)/phi_t = uicm(i_f,r),  V_P = (V_G - VT0)/n,
    I_S = I_SQ * W/L
is fitted to ln(I_D) over I_D/(W/L) = 1 nA .. 3 uA, which spans the inversion levels used in
this design (about 0.003 to 10). One run takes a few seconds.
"""
import math
import os
import subprocess
import tempfile

import numpy as np
from scipy.optimize import least_squares

from .equations import level, phi_t

LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {"nmos": "sky130_fd_pr__nfet_g5v0d10v5", "pmos": "sky130_fd_pr__pfet_g5v0d10v5"}


def deck(kind, w, l, corner, temp_c, pdk_root):
    model = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    lines = [
        f"* ACM extraction: diode-connected {model} W={w} L={l}",
        f".lib {os.path.join(pdk_root, LIB)} {corner}",
        f".option temp={temp_c}",
        "vg g 0 0",
        "va g d 0",
        f"xm d g 0 0 {model} W={w} L={l} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}",
        ".control",
        "set num_threads=1",
        f"dc vg 0 {sign*2.5} {sign*0.005}",
        "let id = abs(i(va))",
        "wrdata sweep.txt id",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(kind, w, l, corner="tt", temp_c=27, pdk_root=None):
    """Run ngspice; return (|V_G|, |I_D|) arrays."""
    if kind not in DEVICES:
        raise ValueError(f"kind must be one of {sorted(DEVICES)}, got {kind!r}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory(prefix="acm_isq_") as d:
        with open(os.path.join(d, "x.sp"), "w") as f:
            f.write(deck(kind, w, l, corner, temp_c, pdk_root))
        r = subprocess.run(["ngspice", "-b", "x.sp"], cwd=d, capture_output=True, text=True,
                           timeout=600)
        out = os.path.join(d, "sweep.txt")
        if r.returncode != 0 or not os.path.exists(out):
            raise RuntimeError(f"ngspice failed ({r.returncode}):\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
        data = np.loadtxt(out)
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def acm_current(vg, isq, n, vt0, s, temp_c):
    vt = phi_t(temp_c)
    vp = (vg - vt0) / n
    i_f = np.array([level(v / vt) for v in vp])
    i_r = np.array([level((p - g) / vt) for p, g in zip(vp, vg)])
    return isq * s * (i_f - i_r)


def fit(vg, idd, w, l, temp_c, lo=1e-9, hi=3e-6):
    """Least-squares fit of (I_SQ, n, VT0) on ln I_D over I_D/S in [lo, hi]."""
    s = w / l
    sel = (idd / s > lo) & (idd / s < hi)
    if sel.sum() < 10:
        raise ValueError("too few points in the fit window")
    x, y = vg[sel], np.log(idd[sel])

    def res(p):
        isq, n, vt0 = math.exp(p[0]), p[1], p[2]
        return np.log(acm_current(x, isq, n, vt0, s, temp_c)) - y

    p = least_squares(res, [math.log(1e-7), 1.5, 0.8], bounds=([-30, 1.0, 0.0], [-5, 4.0, 2.0])).x
    r = res(p)
    return {"isq": math.exp(p[0]), "n": p[1], "vt0": p[2], "rms_log_err": float(np.sqrt(np.mean(r * r)))}


def extract(kind, w, l, corner="tt", temp_c=27, pdk_root=None):
    vg, idd = sweep(kind, w, l, corner, temp_c, pdk_root)
    res = fit(vg, idd, w, l, temp_c)
    res.update({"kind": kind, "w": w, "l": l, "corner": corner, "temp_c": temp_c})
    return res
