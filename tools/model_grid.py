#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from acm.spice import read_table  # noqa: E402
from model import bench  # noqa: E402

GRID_TEMPS = (0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70)
GRID_VBATS = np.round(np.arange(2.5, 3.6 + 1e-9, 0.05), 3)
CHECK_VBATS = (2.5, 3.0, 3.6)
CHECK_TEMPS = (0, 35, 70)


def grid_values(text):
    """VREF (temperatures, supplies) and supply current from grid.txt."""
    table = read_table(text, 3, len(GRID_TEMPS) * len(GRID_VBATS))
    if not np.allclose(table[:, 0], np.tile(GRID_VBATS, len(GRID_TEMPS)), atol=1e-6):
        raise RuntimeError("grid.txt: supply points differ from those expected")
    shape = (len(GRID_TEMPS), len(GRID_VBATS))
    return table[:, 1].reshape(shape), -table[:, 2].reshape(shape)


def check_values(text):
    """VREF of the transistors (supplies, temperatures) from grid_check.txt; every point must be live."""
    table = read_table(text, 5, len(CHECK_VBATS) * len(CHECK_TEMPS))
    if not np.allclose(table[:, 0], np.tile(CHECK_TEMPS, len(CHECK_VBATS)), atol=1e-6):
        raise RuntimeError("grid_check.txt: temperature points differ from those expected")
    if not np.all(bench.live(table[:, 3], table[:, 4])):
        raise RuntimeError("grid_check.txt: not the live state at some point (the generator outside "
                           "5..20 nA, or the injectors on)")
    return table[:, 1].reshape(len(CHECK_VBATS), len(CHECK_TEMPS))


def compare(grid, check):
    """Model minus transistors at every check point, (supplies, temperatures), in volts."""
    grid, check = np.asarray(grid, float), np.asarray(check, float)
    if grid.shape != (len(GRID_TEMPS), len(GRID_VBATS)) or check.shape != (len(CHECK_VBATS), len(CHECK_TEMPS)):
        raise ValueError("grid or check values have the wrong shape")
    diff = np.empty(check.shape)
    for i, vbat in enumerate(CHECK_VBATS):
        j = int(np.flatnonzero(np.isclose(GRID_VBATS, vbat))[0])
        for k, t in enumerate(CHECK_TEMPS):
            diff[i, k] = grid[GRID_TEMPS.index(t), j] - check[i, k]
    return diff


def run(work, name):
    text = bench.run(work, name, [f"{name}.txt"])[f"{name}.txt"]
    if text is None:
        raise RuntimeError(f"{name}.sp wrote no {name}.txt")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_dir", type=Path,
                        help="run folder of `signoff sim signoff/quotaref.toml model --corner tt` "
                        "(the fitted card, the compiled model and signoff's netlists)")
    parser.add_argument("csv", type=Path, help="the model's VREF over the grid, written here")
    args = parser.parse_args()
    work = args.run_dir.resolve()
    for name in ("model_card.inc", "qr_model.osdi", "header.spice", "cells.spice"):
        if not (work / name).is_file():
            raise RuntimeError(f"{work / name} is missing: run the model bench first")
    for name in ("grid.txt", "grid_check.txt"):
        (work / name).unlink(missing_ok=True)
    grid, idd = grid_values(run(work, "grid"))
    check = check_values(run(work, "grid_check"))
    diff = compare(grid, check)

    with open(args.csv, "w") as handle:
        handle.write("temp_c," + ",".join(f"vref_{v:.2f}v" for v in GRID_VBATS) + "\n")
        for t, row in zip(GRID_TEMPS, grid):
            handle.write(f"{t}," + ",".join(f"{x:.6f}" for x in row) + "\n")

    columns = [0, 10, 22]   # 2.5, 3.0 and 3.6 V
    lines = ["VREF of the model over the grid (V), tt; columns 2.5, 3.0 and 3.6 V (all 23 supplies in the CSV)", "",
             "| T (C) | 2.5 V | 3.0 V | 3.6 V | IDD at 3.0 V (nA) |", "|---|---|---|---|---|"]
    for t, row, idd_row in zip(GRID_TEMPS, grid, idd):
        lines.append(f"| {t} | " + " | ".join(f"{row[column]:.5f}" for column in columns)
                     + f" | {idd_row[10] * 1e9:.1f} |")
    span = grid.max() - grid.min()
    lines += ["", f"Over the whole grid VREF spans {span * 1e3:.2f} mV ({grid.min():.5f} to {grid.max():.5f} V).",
              "", "Model minus transistors (extracted core, schematic buffer) at the check points (mV):", "",
              "| VBAT (V) | " + " | ".join(f"{t} C" for t in CHECK_TEMPS) + " |",
              "|---|" + "---|" * len(CHECK_TEMPS)]
    for vbat, row in zip(CHECK_VBATS, diff):
        lines.append(f"| {vbat} | " + " | ".join(f"{x * 1e3:+.3f}" for x in row) + " |")
    lines += ["", f"largest difference: {np.max(np.abs(diff)) * 1e3:.3f} mV"]
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as e:
        print(f"model_grid: {e}", file=sys.stderr)
        sys.exit(1)
