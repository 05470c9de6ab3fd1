"""ngspice runs for the ACM scripts: device lines, decks of one SCM stage, the run itself and
the parsing of its output. Hand-written.

Every run is `ngspice -b` in a fresh temporary folder, with the kit's combined models and
`set num_threads=1`. Every MOS is the unit nfet_g5v0d10v5 W = 2 um, L = 8 um of the SCM stack
(architecture.md), written with its junction areas and perimeters (0.29 um diffusion).
Output that is missing, short, or not numbers raises RuntimeError.
"""
import math
import os
import re
import subprocess
import tempfile

import numpy as np

LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT_W, UNIT_L = 2.0, 8.0      # the one unit device of every SCM stage, um
UNIT_S = UNIT_W / UNIT_L       # its aspect ratio
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root(root=None):
    return root or os.environ.get("PDK_ROOT", "/opt/pdk")


def header(corner, temp_c, root=None):
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {CORNERS}, got {corner!r}")
    t = float(temp_c)
    if not (math.isfinite(t) and -60.0 <= t <= 200.0):
        raise ValueError(f"temperature {temp_c!r} C is outside -60..200 C")
    lib = os.path.join(pdk_root(root), LIB)
    if not os.path.isfile(lib):
        raise FileNotFoundError(f"model library {lib} not found")
    return [f".lib {lib} {corner}", f".option temp={t}"]


def nfet(name, d, g, s, b, w=UNIT_W, l=UNIT_L):
    """One nfet_g5v0d10v5 instance line with its junction geometry."""
    a, p = w * 0.29, 2 * (w + 0.29)
    return (f"x{name} {d} {g} {s} {b} {NFET} W={w} L={l} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def stage_lines(tag, gate, x, src, bulk, n_series, p_parallel):
    """One SCM stage of unit devices: M2 = p_parallel units from gate/drain `gate` to `x`,
    M1 = n_series units in series from `x` down to `src`, every gate on `gate`, every bulk on
    `bulk`."""
    n, p = int(n_series), int(p_parallel)
    if n != n_series or p != p_parallel or n < 1 or p < 1:
        raise ValueError(f"unit counts must be whole and >= 1: N = {n_series!r}, P = {p_parallel!r}")
    lines = [nfet(f"m2_{tag}_{j}", gate, gate, x, bulk) for j in range(p)]
    nodes = [x] + [f"n_{tag}_{j}" for j in range(1, n)] + [src]
    lines += [nfet(f"m1_{tag}_{j}", nodes[j], gate, nodes[j + 1], bulk) for j in range(n)]
    return lines


def run(deck_text, outputs=(), timeout=300):
    """Run one deck; return (stdout, {name: text of each file in outputs})."""
    with tempfile.TemporaryDirectory(prefix="acm_ngspice_") as d:
        with open(os.path.join(d, "deck.sp"), "w") as f:
            f.write(deck_text)
        try:
            r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True,
                               text=True, timeout=timeout)
        except FileNotFoundError as e:
            raise RuntimeError("ngspice is not installed on this machine") from e
        files = {}
        for name in outputs:
            path = os.path.join(d, name)
            if not os.path.exists(path):
                raise RuntimeError(f"ngspice wrote no {name} (rc {r.returncode}):\n"
                                   f"{r.stdout[-1500:]}\n{r.stderr[-1500:]}")
            with open(path) as f:
                files[name] = f.read()
        if r.returncode != 0:
            raise RuntimeError(f"ngspice failed ({r.returncode}):\n{r.stdout[-1500:]}\n{r.stderr[-1500:]}")
    return r.stdout, files


def read_table(text, ncols, nrows=None):
    """Parse `wrdata` text into an (nrows, ncols) float array; garbled text raises."""
    try:
        rows = [[float(x) for x in ln.split()] for ln in text.splitlines() if ln.strip()]
    except ValueError as e:
        raise RuntimeError(f"wrdata output is not numbers: {e}") from e
    if not rows or any(len(r) != ncols for r in rows):
        raise RuntimeError(f"wrdata output has not {ncols} columns on every line")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise RuntimeError("wrdata output holds a non-finite number")
    if nrows is not None and len(a) != nrows:
        raise RuntimeError(f"wrdata output has {len(a)} lines, {nrows} expected")
    return a


_VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


def read_values(stdout, names):
    """Values printed by `echo "name = $&vec"` lines; each name must appear once, finite."""
    found = {}
    for ln in stdout.splitlines():
        m = _VALUE.match(ln)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise RuntimeError(f"{m.group(1)} printed twice")
            try:
                v = float(m.group(2))
            except ValueError as e:
                raise RuntimeError(f"{m.group(1)} is not a number: {m.group(2)!r}") from e
            if not math.isfinite(v):
                raise RuntimeError(f"{m.group(1)} is not finite: {v!r}")
            found[m.group(1)] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return found
