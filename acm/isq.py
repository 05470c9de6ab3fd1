"""Specific current per square I_SQ and slope factor n of the kit's g5v0d10v5 devices.

Hand-written. Two extractions, both on the kit's models with ngspice.

Source-referenced (extract_source, used by the SCM sizing): the unit nfet W2 L8 with its bulk
at 0 and its drain on its gate (saturated, as M2 of a stage) is swept in V_S at a grid of fixed
V_G. At each V_G the curve of one pinch-off voltage

    I_D = I_SQ * S * i_f,    (V_P - V_S) / (n_s * phi_t) = uicm(i_f)

is fitted, in volts, over I_D/S = 1 nA .. 10 uA (i_f about 0.003 .. 30). This is the relation
an SCM stage lives on: M1 (source at bulk) and M2 (source at VX) share V_G and V_P, so
VX = n_s*phi_t*(uicm(alpha*i_f2) - uicm(i_f2)). On these BSIM4 cards the source slope factor
n_s is 1.35..1.47, not the ideal 1 of the ACM's V_S term: it is kept as a fitted parameter
(with n_s = 1 the fit misses by 20 mV rms). I_SQ, V_P and n_s are tabulated against V_G.

Gate-referenced (extract, kept for the record, not for the SCM): a diode-connected device (gate = drain, source = bulk = 0) is swept in ngspice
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

from . import spice
from .equations import level, phi_t, uicm_array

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


# --- source-referenced extraction -------------------------------------------------------

VG_GRID = (0.80, 1.30, 0.025)     # V_G of the stages lies at 0.9..1.1 V (10 nA, W2 L8 units)
VS_MAX, VS_STEP = 1.0, 0.005      # 201 source points a gate voltage
FIT_LO, FIT_HI = 1e-9, 1e-5       # I_D/S window of the fit, A


def source_lines(vg_grid=VG_GRID):
    """Netlist and control lines of the source sweep (nodes sg, sd, ss; unit device)."""
    lo, hi, st = vg_grid
    if not (0 < lo < hi and st > 0):
        raise ValueError(f"bad gate grid {vg_grid!r}")
    net = ["vsg sg 0 0", "vsa sg sd 0", "vss ss 0 0", spice.nfet("msrc", "sd", "sg", "ss", "0")]
    ctl = [f"dc vss 0 {VS_MAX} {VS_STEP} vsg {lo} {hi} {st}",
           "let src_id = abs(i(vsa))", "let src_vg = v(sg)", "wrdata src_sweep.txt src_id src_vg"]
    n_vg = int(round((hi - lo) / st)) + 1
    n_vs = int(round(VS_MAX / VS_STEP)) + 1
    return net, ctl, n_vg * n_vs


def fit_source(vs, idd, s, temp_c, lo=FIT_LO, hi=FIT_HI):
    """Fit (I_SQ, V_P, n_s) of one fixed-V_G curve; residual in V_S, volts."""
    vs, idd = np.asarray(vs, float), np.asarray(idd, float)
    if vs.shape != idd.shape or not (np.all(np.isfinite(vs)) and np.all(np.isfinite(idd))):
        raise ValueError("source sweep: V_S and I_D must be finite arrays of one length")
    sel = (idd / s > lo) & (idd / s < hi)
    if sel.sum() < 10:
        raise ValueError(f"too few points ({sel.sum()}) in the fit window")
    x, y = vs[sel], idd[sel]
    vt = phi_t(temp_c)

    def res(p):
        return p[1] - p[2] * vt * uicm_array(y / (math.exp(p[0]) * s)) - x

    p = least_squares(res, [math.log(1e-7), 0.1, 1.3],
                      bounds=([math.log(1e-10), -1.0, 0.8], [math.log(1e-4), 1.5, 3.0])).x
    r = res(p)
    return {"isq": math.exp(p[0]), "vp": float(p[1]), "n": float(p[2]),
            "rms_v": float(np.sqrt(np.mean(r * r))), "max_v": float(np.max(np.abs(r))),
            "points": int(sel.sum())}


class SourceTable:
    """I_SQ, V_P and n_s of the unit device against V_G (bulk-referenced), from fit_source."""

    def __init__(self, vg, fits, temp_c, corner="tt"):
        order = np.argsort(vg)
        self.vg = np.asarray(vg, float)[order]
        fits = [fits[i] for i in order]
        if len(self.vg) < 3:
            raise ValueError("a source table needs three gate voltages or more")
        self.isq = np.array([f["isq"] for f in fits])
        self.vp = np.array([f["vp"] for f in fits])
        self.n = np.array([f["n"] for f in fits])
        self.rms_v = np.array([f["rms_v"] for f in fits])
        self.max_v = np.array([f["max_v"] for f in fits])
        self.temp_c, self.corner = float(temp_c), corner

    def at(self, vg):
        """(I_SQ, V_P, n_s) at V_G, linear in V_G (log-linear for I_SQ), inside the grid only."""
        vg = float(vg)
        if not (self.vg[0] <= vg <= self.vg[-1]):
            raise ValueError(f"V_G = {vg!r} V is outside the extracted {self.vg[0]}..{self.vg[-1]} V")
        return (float(np.exp(np.interp(vg, self.vg, np.log(self.isq)))),
                float(np.interp(vg, self.vg, self.vp)), float(np.interp(vg, self.vg, self.n)))


def table_from_sweep(data, temp_c, corner="tt", s=spice.UNIT_W / spice.UNIT_L):
    """SourceTable from the wrdata array (columns V_S, I_D, V_S, V_G) of source_lines()."""
    data = np.asarray(data, float)
    if data.ndim != 2 or data.shape[1] != 4:
        raise RuntimeError("source sweep output must have 4 columns")
    vs, idd, vg = data[:, 0], data[:, 1], np.round(data[:, 3], 6)
    grid = np.unique(vg)
    fits = [fit_source(vs[vg == g], idd[vg == g], s, temp_c) for g in grid]
    return SourceTable(grid, fits, temp_c, corner)


def extract_source(corner="tt", temp_c=27.0, stages=(), root=None):
    """Run the source sweep (and, in the same deck, the op of one-stage checks).

    stages: (N, P, i_top, i_through) tuples; each becomes one SCM stage of unit devices with
    bulk = M1 source = 0, i_top into its gate, i_through into its middle node.
    Returns (SourceTable, [{'vx': V, 'vg': V} for each stage]).
    """
    net, ctl, npts = source_lines()
    lines = ["* ACM: source-referenced sweep of the unit nfet W2 L8, bulk 0, drain = gate"]
    lines += spice.header(corner, temp_c, root) + net
    op = []
    for k, st in enumerate(stages):
        n, p, i_top, i_thr = st
        for name, v in (("i_top", i_top), ("i_through", i_thr)):
            if not (math.isfinite(float(v)) and float(v) >= 0) or (name == "i_top" and v <= 0):
                raise ValueError(f"stage {k}: {name} must be positive, got {v!r}")
        lines += spice.stage_lines(f"c{k}", f"cg{k}", f"cx{k}", "0", "0", n, p)
        lines += [f"ict{k} 0 cg{k} {float(i_top):.6e}", f"icx{k} 0 cx{k} {float(i_thr):.6e}"]
        op += [f'echo "chk{k}_vx = $&v(cx{k})"', f'echo "chk{k}_vg = $&v(cg{k})"']
    control = [".control", "set num_threads=1"]
    if stages:
        control += ["op"] + op
    control += ctl + [".endc", ".end"]
    out, files = spice.run("\n".join(lines + control) + "\n", ["src_sweep.txt"])
    table = table_from_sweep(spice.read_table(files["src_sweep.txt"], 4, npts), temp_c, corner)
    checks = []
    if stages:
        names = [f"chk{k}_{q}" for k in range(len(stages)) for q in ("vx", "vg")]
        vals = spice.read_values(out, names)
        checks = [{"vx": vals[f"chk{k}_vx"], "vg": vals[f"chk{k}_vg"]} for k in range(len(stages))]
    return table, checks
