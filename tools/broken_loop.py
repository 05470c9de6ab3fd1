#!/usr/bin/env python3
"""The generator's loop broken at pg: a command bench run by signoff at each corner, and the
summary of its runs for doc/runs/broken_loop.txt.

    python3 tools/broken_loop.py bench
    python3 tools/broken_loop.py summary LOG RUNS [--csv CSV]
"""
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import loop  # noqa: E402
from tools import records  # noqa: E402

DECK = ROOT / "benches" / "records" / "broken_loop.sp"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT = 900
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")

# the deck's sweep: 8 points a decade from 1 pA to 1 uA
FIRST, DECADES, PER_DECADE = 1e-12, 6, 8
POINTS = DECADES * PER_DECADE + 1
HALVINGS = 6


class NetlistError(Exception):
    """The cell's netlist cannot be broken as drawn."""


def logical_lines(text):
    """The netlist's lines with every '+' continuation joined to its line."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def open_loop(text, cell="qr_igen", device="XMBC", node="pg", new="ret"):
    """The subcircuit `cell` of a netlist as `cell`_open, with the drain of `device` moved
    from `node` to a new port `new`."""
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(heads) != 1:
        raise NetlistError(f"{len(heads)} definitions of {cell}, expected one")
    head = heads[0]
    ends = [k for k in range(head + 1, len(lines)) if lines[k].lower().split()[:1] == [".ends"]]
    if not ends:
        raise NetlistError(f"{cell} has no .ends")
    body = lines[head + 1:ends[0]]

    ports = lines[head].split()[2:]
    nets = set(ports)
    for line in body:
        fields = line.split()
        if fields and fields[0][0].lower() in "xm":
            nets.update(f for f in fields[1:] if "=" not in f)
    if new in nets:
        raise NetlistError(f"{cell} already has a net {new}")

    found = [k for k, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances {device} in {cell}, expected one")
    fields = body[found[0]].split()
    if len(fields) < 5 or fields[1] != node:
        raise NetlistError(f"the drain of {device} is {fields[1] if len(fields) > 1 else 'missing'}, not {node}")
    fields[1] = new
    body[found[0]] = " ".join(fields)

    out = [f".subckt {cell}_open {' '.join(ports)} {new}", *body, ".ends"]
    return "\n".join(out) + "\n"


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"{name} is not set: the bench runs under signoff")
    return v


def run_point(work, forced, seeds):
    """The operating point at one forced current from the seeds (node: volts), as every
    vector of the op plot, or None where ngspice found none by iteration."""
    lines = [f".param iforce={forced:.10g}"]
    lines += [f".nodeset v({node})={value:.10g}" for node, value in sorted(seeds.items())]
    (work / "point.inc").write_text("\n".join(lines) + "\n")
    # unbuffered, so that ngspice's notes and the values stay in order
    r = subprocess.run(["stdbuf", "-o0", "-e0", "ngspice", "-b", DECK.name], cwd=work, capture_output=True,
                       text=True, timeout=TIMEOUT)
    text = r.stdout + r.stderr
    with open(work / "broken_loop.log", "a") as log:
        log.write(f"==== I_f = {forced:.6g} A\n{text.partition('broken_loop values')[0]}")
    if r.returncode != 0 or re.search(r"^\s*error", text, flags=re.M | re.I):
        raise RuntimeError(f"broken_loop.sp failed at I_f = {forced:.4g} A (exit {r.returncode}):\n{text[-2000:]}")
    # a failed operating point falls back to a 10 us transient, far from settled at these currents
    if "Transient op" in text:
        with open(work / "broken_loop.log", "a") as log:
            log.write("==== no operating point by iteration: the step is halved\n")
        return None
    _, _, tail = text.partition("broken_loop values\n")
    values = {}
    for line in tail.splitlines():
        m = re.match(r"^(\S+) = (\S+)$", line.strip())
        if m:
            values[m.group(1)] = float(m.group(2))
    for name in ("vret#branch", "xigen.st", "xigen.ub", "pg", "vbat"):
        if name not in values:
            raise RuntimeError(f"no {name} at I_f = {forced:.4g} A")
    return values


def seeds_of(values):
    return {k: v for k, v in values.items() if "#" not in k}


def step(work, start, values, target, others=(), depth=HALVINGS):
    """The operating point at target, seeded from the one at start; where it fails, the step
    is halved in log current (tenfold below start when start is zero). Where halving cannot
    get past a fold of the start-up's switch, the state jumps: the point is taken unseeded, then
    from each of `others`."""
    found = run_point(work, target, seeds_of(values) if values else {})
    if found is not None:
        return found
    if depth > 0 and values is not None:
        middle = math.sqrt(start * target) if start > 0 and target > 0 else max(start, target) / 10
        try:
            return step(work, middle, step(work, start, values, middle, (), depth - 1), target, (), depth - 1)
        except RuntimeError:
            if depth < HALVINGS:
                raise
    if depth < HALVINGS:
        raise RuntimeError(f"no operating point at I_f = {target:.4g} A")
    for other in ({}, *others):
        with open(work / "broken_loop.log", "a") as log:
            log.write("==== a jump: seeded afresh\n")
        found = run_point(work, target, seeds_of(other))
        if found is not None:
            return found
    raise RuntimeError(f"no operating point at I_f = {target:.4g} A, in halved steps or afresh")


def point_row(forced, values):
    return [forced, values["vret#branch"], values["xigen.st"], values["xigen.ub"], values["pg"]]


def grid():
    return FIRST * 10.0 ** (np.arange(POINTS) / PER_DECADE)


def equilibria(name, forced, sweep, vbat):
    """The figures of one sweep's equilibria and whether each has the injectors off."""
    returned, st, ub = sweep[:, 1], sweep[:, 2], sweep[:, 3]
    vsg = vbat - ub
    found = loop.crossings(forced, returned)
    figures = [(f"equilibria_{name}", len(found))]
    on = 0
    for k, c in enumerate(found, 1):
        off = loop.injectors_off(vsg, c)
        on += not off
        figures += [(f"{name}{k}_if_na", c.forced * 1e9),
                    (f"{name}{k}_st_v", loop.at_crossing(forced, st, c)),
                    (f"{name}{k}_injector_vsg_v", loop.at_crossing(forced, vsg, c)),
                    (f"{name}{k}_injectors_off", int(off))]
    return figures, on


def bench():
    work = Path(env("SIGNOFF_DIR"))
    for src, dst in ((env("SIGNOFF_HEADER"), "header.spice"), (env("SIGNOFF_NETLIST"), "cells.spice")):
        if Path(src).resolve() != (work / dst).resolve():
            shutil.copyfile(src, work / dst)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "open.spice").write_text(open_loop((work / "cells.spice").read_text()))
    shutil.copyfile(DECK, work / DECK.name)
    (work / "broken_loop.log").write_text("")

    # from the top of the sweep down, then I_f = 0, then back up
    forced = grid()
    values = step(work, forced[-1], None, forced[-1])
    down = [None] * POINTS
    for k in range(POINTS - 1, -1, -1):
        values = step(work, forced[min(k + 1, POINTS - 1)], values, forced[k])
        down[k] = values
    zero = step(work, forced[0], values, 0.0)
    up, values, start = [], zero, 0.0
    for k in range(POINTS):
        values = step(work, start, values, forced[k], (down[k],))
        up.append(point_row(forced[k], values))
        start = forced[k]
    down = [point_row(f, v) for f, v in zip(forced, down)]
    up, down = np.array(up), np.array(down)
    vbat = values["vbat"]

    with open(work / "broken_loop.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["if_a", "ir_up_a", "st_up_v", "ub_up_v", "vsg_up_v", "pg_up_v",
                    "ir_down_a", "st_down_v", "ub_down_v", "vsg_down_v", "pg_down_v"])
        for a, b in zip(up, down):
            w.writerow([f"{a[0]:.6e}", f"{a[1]:.6e}", f"{a[2]:.6f}", f"{a[3]:.6f}", f"{vbat - a[3]:.6f}",
                        f"{a[4]:.6f}", f"{b[1]:.6e}", f"{b[2]:.6f}", f"{b[3]:.6f}", f"{vbat - b[3]:.6f}",
                        f"{b[4]:.6f}"])

    figures, on = [], 0
    for name, sweep in (("up", up), ("down", down)):
        more, n = equilibria(name, forced, sweep, vbat)
        figures += more
        on += n
    vsg_up, vsg_down = vbat - up[:, 3], vbat - down[:, 3]
    starts = [loop.off_from(forced, v) for v in (vsg_up, vsg_down)]
    differ = np.flatnonzero((vsg_up < loop.INJECTOR_OFF_VSG) != (vsg_down < loop.INJECTOR_OFF_VSG))
    figures += [("equilibria_injectors_on", on),
                ("ir_at_zero_na", zero["vret#branch"] * 1e9),
                ("injector_vsg_at_zero_v", vbat - zero["xigen.ub"]),
                ("hysteresis_points", differ.size)]
    log = (work / "broken_loop.log").read_text()
    print(f"note: {log.count('==== I_f')} operating points, {log.count('the step is halved')} steps halved, "
          f"{log.count('a jump')} jumps")
    if None in starts:
        print("note: the injectors are on at 1 uA")
    else:
        figures.append(("injectors_off_from_pa", max(starts) * 1e12))
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# summary

def fmt_current(x):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(x) >= scale:
            return f"{x / scale:.4g} {unit}"
    return f"{x * 1e15:.4g} fA"


def read_corner(path):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except (OSError, UnicodeDecodeError) as e:
        raise records.InputError(f"cannot read {path}: {e}")
    if len(rows) != POINTS:
        raise records.InputError(f"{path}: {len(rows)} points, expected {POINTS}")
    try:
        return {k: np.array([records.number(r[k], f"{path}: {k}") for r in rows]) for k in rows[0]}
    except (KeyError, TypeError) as e:
        raise records.InputError(f"{path}: missing column {e}")


def corner_table(data):
    rows = []
    for k in range(POINTS):
        f, r = data["if_a"][k], data["ir_up_a"][k]
        vsg = data["vsg_up_v"][k]
        same = (vsg < loop.INJECTOR_OFF_VSG) == (data["vsg_down_v"][k] < loop.INJECTOR_OFF_VSG)
        rows.append([fmt_current(f), fmt_current(r), f"{r / f:.4g}", f"{data['st_up_v'][k]:.3f}",
                     f"{data['ub_up_v'][k]:.3f}", f"{vsg:.3f}",
                     ("off" if vsg < loop.INJECTOR_OFF_VSG else "on") + ("" if same else " (down: other)")])
    return records.table(["I_f", "I_r", "I_r/I_f", "st (V)", "ub (V)", "injector VSG (V)", "injectors"], rows)


def summary(args):
    runs = {r.where.split()[0]: r for r in records.read_log(args.log, "broken_loop")}
    out, failed, csv_rows = [], [], []
    out.append("The generator's loop broken at pg (schematic qr_igen with its pnp array qr_pnp and the "
               "mirror qr_mirror, legs held at their running voltages). A current I_f is pulled out of pg "
               "through the diode branch B, and MBC's drain is moved to a node ret held at v(pg) by a "
               "follower, so that the current it sinks is the loop's return I_r. The start-up is as drawn. "
               "One operating point per I_f, 8 a decade from 1 pA to 1 uA, swept down from 1 uA, then "
               "taken at I_f = 0 and swept back up, each seeded with every node of the one before "
               "(benches/records/broken_loop.sp, tools/broken_loop.py). Where an operating point is not "
               "found by iteration, the step is halved in log current, and past a fold of the start-up's "
               "switch the point is taken afresh. An equilibrium of the closed loop is a sign change of "
               "I_r - I_f. The injectors count as off where their VSG (vbat - ub) is under "
               f"{loop.INJECTOR_OFF_VSG} V at both points around it. gmin and abstol are 1e-15 (S, A), "
               "because the default gmin leaks a picoamp per volt from every junction.")
    out.append("")

    figure_rows, on_total = [], 0
    for corner in CORNERS:
        run = runs.get(corner)
        if run is None:
            failed.append(f"{corner}: no result line")
            continue
        if run.reason:
            failed.append(f"{corner}: run failed: {run.reason}")
            continue
        fig = run.figures
        need = ["equilibria_up", "equilibria_down", "equilibria_injectors_on", "ir_at_zero_na",
                "injector_vsg_at_zero_v", "hysteresis_points"]
        lost = [n for n in need if n not in fig]
        if lost:
            failed.append(f"{corner}: no {', '.join(lost)}")
            continue
        on_total += int(fig["equilibria_injectors_on"])
        for name in ("up", "down"):
            for k in range(1, int(fig[f"equilibria_{name}"]) + 1):
                keys = [f"{name}{k}_{s}" for s in ("if_na", "st_v", "injector_vsg_v", "injectors_off")]
                if any(key not in fig for key in keys):
                    failed.append(f"{corner}: equilibrium {name}{k} without its figures")
                    continue
                figure_rows.append([corner, name, k, f"{fig[keys[0]]:.4g}", f"{fig[keys[1]]:.3f}",
                                    f"{fig[keys[2]]:.3f}", "off" if fig[keys[3]] else "**on**"])
        start = fig.get("injectors_off_from_pa")
        data = read_corner(Path(args.runs) / corner / "broken_loop.csv")
        forced = data["if_a"]
        out += [f"## {corner}", "",
                f"Equilibria (sign changes of I_r - I_f): {int(fig['equilibria_up'])} on the sweep up, "
                f"{int(fig['equilibria_down'])} on the sweep down, {int(fig['equilibria_injectors_on'])} with the "
                "injectors on. "
                + (f"The injectors are off from I_f = {fmt_current(start * 1e-12)} up to 1 uA on both sweeps"
                   + (" (the sweep's first point, so the switch lies between I_f = 0 and 1 pA). "
                      if start * 1e-12 <= FIRST * (1 + 1e-6) else ". ")
                   if start is not None else "The injectors are on at 1 uA. ")
                + f"At I_f = 0 the injectors' VSG is {fig['injector_vsg_at_zero_v']:.3f} V and the loop "
                f"returns {fig['ir_at_zero_na']:.4g} nA. The two sweeps differ on the injectors' state "
                f"at {int(fig['hysteresis_points'])} points.", "",
                corner_table(data), ""]
        for k in range(POINTS):
            csv_rows.append([corner] + [f"{data[c][k]:.6g}" for c in
                                        ("if_a", "ir_up_a", "st_up_v", "ub_up_v", "vsg_up_v",
                                         "ir_down_a", "vsg_down_v")])

    head = ["The equilibria found, with the start-up copy's node st and the injectors' VSG "
            "interpolated at each:", "",
            records.table(["corner", "sweep", "equilibrium", "I_f (nA)", "st (V)", "injector VSG (V)",
                           "injectors"], figure_rows), ""]
    if on_total:
        head.append(f"An equilibrium with the injectors on exists ({on_total}): the loop can hold with the "
                    "start-up still injecting. This is a fault of the circuit.")
    elif not failed:
        head.append("No equilibrium with the injectors on exists at any of the five corners: wherever the "
                    "loop returns the current it is given, the start-up copy is above its threshold.")
    out[2:2] = head + [""]

    if args.csv and csv_rows:
        with open(args.csv, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["corner", "if_a", "ir_up_a", "st_up_v", "ub_up_v", "vsg_up_v", "ir_down_a",
                        "vsg_down_v"])
            w.writerows(csv_rows)
    return out, failed, on_total


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)
    sub.add_parser("bench")
    s = sub.add_parser("summary")
    s.add_argument("log")
    s.add_argument("runs")
    s.add_argument("--csv")
    args = p.parse_args(argv)

    if args.what == "bench":
        try:
            bench()
        except (RuntimeError, ValueError, OSError, subprocess.SubprocessError, NetlistError,
                loop.InputError, records.InputError) as e:
            print(f"broken_loop bench failed: {e}", file=sys.stderr)
            return 1
        return 0

    try:
        out, failed, on_total = summary(args)
    except (records.InputError, loop.InputError) as e:
        print(f"broken_loop: error: {e}", file=sys.stderr)
        return 2
    print("\n".join(out))
    if failed:
        print("FAILED:")
        print("\n".join("    " + f for f in failed))
    print()
    print("The output of signoff sim:")
    print("\n".join("    " + line for line in Path(args.log).read_text().splitlines()))
    return 1 if failed or on_total else 0


if __name__ == "__main__":
    sys.exit(main())
