"""Source-referenced fit of the specific current per square I_SQ and the source slope factor
n_s (used for every SCM). The unit nfet_g5v0d10v5, bulk at 0 and drain on its gate
(saturated, as M2 of a stage), is swept in V_S at a grid of fixed V_G, and

    I_D = I_SQ * S * i_f,    (V_P(V_G) - V_S) / (n_s * phi_t) = uicm(i_f)

is fitted with one I_SQ and one n_s for every curve and a V_P of its own, in volts of V_S
over I_D/S = 1 nA .. 1 uA. This is the relation an SCM lives on, because M1 (source at bulk)
and M2 (source at VX) share V_G and so V_P. On these BSIM4 cards n_s of the W2 L8 unit is
1.50 / 1.49 / 1.45 at 0 / 27 / 70 C, not the ACM's ideal 1.

Gate-referenced fit (extract_gate). The diode-connected unit (source = bulk = 0) is swept in
V_G and V_P = (V_G - VT0)/n is fitted to ln I_D over I_D/S = 1 nA .. 3 uA. It fixes the gate
slope n, not the source slope, so for the SCM it implies n_s = 1 and predicts VX a third low
(W2 L8, N = 4, P = 4, 10 nA: 109 mV against 163.8 mV in ngspice). It is kept for that
comparison only.
"""
import math

import numpy as np
from scipy.optimize import least_squares

from . import spice
from .equations import level, phi_t, uicm_array

UNIT = (spice.UNIT_W, spice.UNIT_L)
VG_GRID = (0.80, 1.00, 0.025)     # stage gates at 10 nA: 0.81..0.91 V above bulk over 0..70 C
VS_MAX, VS_STEP = 0.60, 0.005     # 121 source points a gate voltage
FIT_LO, FIT_HI = 1e-9, 1e-6       # I_D/S window of the source fit, A


def source_lines(vg_grid=VG_GRID, unit=UNIT):
    """Netlist and control lines of the source sweep (nodes sg, sd, ss)."""
    low, high, step = vg_grid
    if not (0 < low < high and step > 0):
        raise ValueError(f"bad gate grid {vg_grid!r}")
    w, l = spice.unit_size(unit)
    netlist = ["vsg sg 0 0", "vsa sg sd 0", "vss ss 0 0", spice.nfet("msrc", "sd", "sg", "ss", "0", w, l)]
    control = [f"dc vss 0 {VS_MAX} {VS_STEP} vsg {low} {high} {step}",
               "let src_id = abs(i(vsa))", "let src_vg = v(sg)", "wrdata src_sweep.txt src_id src_vg"]
    n_vg = int(round((high - low) / step)) + 1
    n_vs = int(round(VS_MAX / VS_STEP)) + 1
    return netlist, control, n_vg * n_vs


def fit_source(vs, idd, vg, temp_c, s=spice.UNIT_S, lo=FIT_LO, hi=FIT_HI):
    """Fit (I_SQ, n_s) shared by all fixed-V_G curves, V_P per curve; residual in V_S, volts.
    s is the aspect ratio W/L of the swept unit."""
    s = float(s)
    if not (math.isfinite(s) and s > 0):
        raise ValueError(f"aspect ratio must be positive, got {s!r}")
    vs, idd, vg = (np.asarray(x, float) for x in (vs, idd, vg))
    if not (vs.shape == idd.shape == vg.shape and vs.ndim == 1):
        raise ValueError("source sweep: V_S, I_D and V_G must be arrays of one length")
    if not (np.all(np.isfinite(vs)) and np.all(np.isfinite(idd)) and np.all(np.isfinite(vg))):
        raise ValueError("source sweep holds a non-finite number")
    grid = np.unique(np.round(vg, 6))
    windows = [(np.round(vg, 6) == gate) & (idd / s > lo) & (idd / s < hi) for gate in grid]
    keep = [k for k, mask in enumerate(windows) if mask.sum() >= 10]
    if len(keep) < 3:
        raise ValueError("source fit needs three gate voltages with 10 points or more in the window")
    grid, windows = grid[keep], [windows[k] for k in keep]
    vt = phi_t(temp_c)

    def residuals(params):  # ln I_SQ, n_s, V_P of each curve
        isq, n_s = math.exp(params[0]), params[1]
        return np.concatenate([params[2 + j] - n_s * vt * uicm_array(idd[mask] / (isq * s)) - vs[mask]
                               for j, mask in enumerate(windows)])

    start = [math.log(3e-7), 1.3] + [0.0] * len(grid)
    params = least_squares(residuals, start, bounds=([math.log(1e-10), 0.8] + [-2.0] * len(grid),
                                                     [math.log(1e-4), 3.0] + [2.0] * len(grid))).x
    residual = residuals(params)
    return {"kind": "source", "isq": math.exp(params[0]), "n_s": float(params[1]), "vg": grid,
            "vp": np.array(params[2:]), "rms_v": float(np.sqrt(np.mean(residual * residual))),
            "max_v": float(np.max(np.abs(residual))), "points": int(residual.size),
            "temp_c": float(temp_c)}


def extract_source(corner="tt", temp_c=27.0, stages=(), root=None, sweep=True, unit=UNIT,
                   vg_grid=VG_GRID):
    """Run the source sweep of the unit (W, L) and, in the same deck, the op of one-stage checks.

    stages: (N, P, i_top, i_through) tuples; each becomes one SCM stage of the unit with
    bulk = M1 source = 0, i_top into its gate, i_through into its middle node.
    Returns (fit, [{'vx': V, 'vg': V, 'isat0': A} for each stage]); isat0 is the current of one
    unit at the stage's V_G, saturated, source at bulk (M1's forward current per unit, DIBL
    aside); fit is None with sweep=False (op only).
    """
    w, l = spice.unit_size(unit)
    lines = [f"* acm source-referenced sweep of nfet_g5v0d10v5 W{w:g} L{l:g}, bulk 0, drain on gate"]
    lines += spice.header(corner, temp_c, root)
    echoes = []
    for k, (n, p, i_top, i_thr) in enumerate(stages):
        if not (math.isfinite(i_top) and i_top > 0 and math.isfinite(i_thr) and i_thr >= 0):
            raise ValueError(f"stage {k}: i_top must be > 0 and i_through >= 0, got {i_top!r}, {i_thr!r}")
        lines += spice.stage_lines(f"c{k}", f"cg{k}", f"cx{k}", "0", "0", n, p, (w, l))
        lines += [f"ict{k} 0 cg{k} {float(i_top):.6e}", f"icx{k} 0 cx{k} {float(i_thr):.6e}",
                  # probe: one unit at the stage's V_G, saturated (drain = gate), source at bulk
                  f"ep{k} pg{k} 0 cg{k} 0 1", f"vp{k} pg{k} pd{k} 0",
                  spice.nfet(f"mp{k}", f"pd{k}", f"pg{k}", "0", "0", w, l)]
        echoes += [f'echo "chk{k}_vx = $&v(cx{k})"', f'echo "chk{k}_vg = $&v(cg{k})"',
                   f'echo "chk{k}_isat0 = $&i(vp{k})"']
    if not (sweep or stages):
        raise ValueError("nothing to run: no sweep and no stage")
    sweep_netlist, sweep_control, npts = source_lines(vg_grid, (w, l)) if sweep else ([], [], 0)
    control = [".control", "set num_threads=1"] + (["op"] + echoes if stages else []) + sweep_control
    out, files = spice.run("\n".join(lines + sweep_netlist + control + [".endc", ".end"]) + "\n",
                           ["src_sweep.txt"] if sweep else [])
    fit = None
    if sweep:
        data = spice.read_table(files["src_sweep.txt"], 4, npts)  # columns V_S, I_D, V_S, V_G
        fit = fit_source(data[:, 0], data[:, 1], data[:, 3], temp_c, w / l)
        fit.update({"corner": corner, "unit": (w, l)})
    quantities = ("vx", "vg", "isat0")
    values = spice.read_values(out, [f"chk{k}_{x}" for k in range(len(stages)) for x in quantities])
    return fit, [{x: values[f"chk{k}_{x}"] for x in quantities} for k in range(len(stages))]


# gate-referenced fit

def fit_gate(vg, idd, temp_c, s=spice.UNIT_S, lo=1e-9, hi=3e-6):
    """Fit (I_SQ, n, VT0) of the diode-connected device on ln I_D over I_D/S in [lo, hi]."""
    vg, idd = np.asarray(vg, float), np.asarray(idd, float)
    window = (idd / s > lo) & (idd / s < hi)
    if window.sum() < 10:
        raise ValueError("too few points in the gate fit window")
    x, y, vt = vg[window], np.log(idd[window]), phi_t(temp_c)

    def residuals(params):
        isq, n, vt0 = math.exp(params[0]), params[1], params[2]
        i_f = [level((v - vt0) / n / vt) for v in x]
        i_r = [level(((v - vt0) / n - v) / vt) for v in x]   # drain at the gate
        return np.log(isq * s * (np.array(i_f) - np.array(i_r))) - y

    params = least_squares(residuals, [math.log(1e-7), 1.5, 0.8],
                           bounds=([-30, 1.0, 0.0], [-5, 4.0, 2.0])).x
    residual = residuals(params)
    return {"kind": "gate", "isq": math.exp(params[0]), "n_s": 1.0, "n": float(params[1]),
            "vt0": float(params[2]), "rms_ln": float(np.sqrt(np.mean(residual * residual))),
            "points": int(residual.size), "temp_c": float(temp_c)}


def extract_gate(corner="tt", temp_c=27.0, root=None, unit=UNIT):
    """Sweep the diode-connected unit in V_G (0..2 V) and fit it; returns the fit."""
    w, l = spice.unit_size(unit)
    lines = [f"* acm gate-referenced sweep of the diode-connected nfet_g5v0d10v5 W{w:g} L{l:g}"]
    lines += spice.header(corner, temp_c, root)
    lines += ["vg g 0 0", "va g d 0", spice.nfet("m", "d", "g", "0", "0", w, l),
              ".control", "set num_threads=1", "dc vg 0 2.0 0.005",
              "let id = abs(i(va))", "wrdata gate_sweep.txt id", ".endc", ".end"]
    _, files = spice.run("\n".join(lines) + "\n", ["gate_sweep.txt"])
    data = spice.read_table(files["gate_sweep.txt"], 2, 401)
    fit = fit_gate(data[:, 0], data[:, 1], temp_c, w / l)
    fit.update({"corner": corner, "unit": (w, l)})
    return fit
