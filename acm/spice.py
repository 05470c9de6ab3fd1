import math
import os
import re
import subprocess
import tempfile

import numpy as np

LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
UNIT_W, UNIT_L = 2.0, 8.0      # unit of every SCM stage, um
UNIT_S = UNIT_W / UNIT_L
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def pdk_root(root=None):
    return root or os.environ.get("PDK_ROOT", "/opt/pdk")


def header(corner, temp_c, root=None):
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {CORNERS}, got {corner!r}")
    temp = float(temp_c)
    if not (math.isfinite(temp) and -60.0 <= temp <= 200.0):
        raise ValueError(f"temperature {temp_c!r} C is outside -60..200 C")
    lib = os.path.join(pdk_root(root), LIB)
    if not os.path.isfile(lib):
        raise FileNotFoundError(f"model library {lib} not found")
    return [f".lib {lib} {corner}", f".option temp={temp}"]


def unit_size(unit):
    """(W, L) in um of a unit device, both positive and finite."""
    try:
        w, l = (float(x) for x in unit)
    except (TypeError, ValueError) as e:
        raise ValueError(f"a unit is (W, L) in um, got {unit!r}") from e
    if not (math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0):
        raise ValueError(f"a unit is (W, L) in um, both positive, got {unit!r}")
    return w, l


def nfet(name, d, g, s, b, w=UNIT_W, l=UNIT_L):
    """One nfet_g5v0d10v5 instance line with its junction geometry."""
    w, l = unit_size((w, l))
    area, perimeter = w * 0.29, 2 * (w + 0.29)
    return (f"x{name} {d} {g} {s} {b} {NFET} W={w} L={l} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def stage_lines(tag, gate, x, src, bulk, n_series, p_parallel, unit=(UNIT_W, UNIT_L)):
    """One SCM stage: M2 = p_parallel units from `gate` (its drain too) to `x`, M1 = n_series
    units in series from `x` down to `src`, every gate on `gate`, every bulk on `bulk`."""
    n, p = int(n_series), int(p_parallel)
    if n != n_series or p != p_parallel or n < 1 or p < 1:
        raise ValueError(f"unit counts must be whole and >= 1: N = {n_series!r}, P = {p_parallel!r}")
    w, l = unit_size(unit)
    lines = [nfet(f"m2_{tag}_{j}", gate, gate, x, bulk, w, l) for j in range(p)]
    nodes = [x] + [f"n_{tag}_{j}" for j in range(1, n)] + [src]
    lines += [nfet(f"m1_{tag}_{j}", nodes[j], gate, nodes[j + 1], bulk, w, l) for j in range(n)]
    return lines


def scm_lines(tag, gate, x, src, bulk, m1, m2, unit=(UNIT_W, UNIT_L)):
    """An SCM of units: M2 and M1 each as (parallel paths, units in series), M2 from `gate`
    (its drain too) to `x`, M1 from `x` down to `src`, every gate on `gate`, every bulk on
    `bulk`."""
    w, l = unit_size(unit)
    lines = []
    for name, (top, bottom), paths in (("m2", (gate, x), m2), ("m1", (x, src), m1)):
        p, n = (int(v) for v in paths)
        if tuple(paths) != (p, n) or p < 1 or n < 1:
            raise ValueError(f"{name}: unit counts must be whole and >= 1, got {paths!r}")
        for j in range(p):
            nodes = [top] + [f"{name}_{tag}_{j}_{k}" for k in range(1, n)] + [bottom]
            lines += [nfet(f"{name}_{tag}_{j}_{k}", nodes[k], gate, nodes[k + 1], bulk, w, l)
                      for k in range(n)]
    return lines


def run(deck_text, outputs=(), timeout=300):
    """Run one deck; return (stdout, {name: text of each file in outputs})."""
    with tempfile.TemporaryDirectory(prefix="acm_ngspice_") as folder:
        with open(os.path.join(folder, "deck.sp"), "w") as f:
            f.write(deck_text)
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=timeout)
        except FileNotFoundError as e:
            raise RuntimeError("ngspice is not installed on this machine") from e
        files = {}
        for name in outputs:
            path = os.path.join(folder, name)
            if not os.path.exists(path):
                raise RuntimeError(f"ngspice wrote no {name} (rc {result.returncode}):\n"
                                   f"{result.stdout[-1500:]}\n{result.stderr[-1500:]}")
            with open(path) as f:
                files[name] = f.read()
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed ({result.returncode}):\n{result.stdout[-1500:]}\n"
                               f"{result.stderr[-1500:]}")
    return result.stdout, files


def read_table(text, ncols, nrows=None):
    """Parse `wrdata` text into an (nrows, ncols) float array; garbled text raises."""
    try:
        rows = [[float(x) for x in line.split()] for line in text.splitlines() if line.strip()]
    except ValueError as e:
        raise RuntimeError(f"wrdata output is not numbers: {e}") from e
    if not rows or any(len(row) != ncols for row in rows):
        raise RuntimeError(f"wrdata output has not {ncols} columns on every line")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RuntimeError("wrdata output holds a non-finite number")
    if nrows is not None and len(table) != nrows:
        raise RuntimeError(f"wrdata output has {len(table)} lines, {nrows} expected")
    return table


_VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


def read_values(stdout, names):
    """Values printed by `echo "name = $&vec"` lines; each name must appear once, finite."""
    found = {}
    for line in stdout.splitlines():
        match = _VALUE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RuntimeError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError as e:
                raise RuntimeError(f"{match.group(1)} is not a number: {match.group(2)!r}") from e
            if not math.isfinite(value):
                raise RuntimeError(f"{match.group(1)} is not finite: {value!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return found
