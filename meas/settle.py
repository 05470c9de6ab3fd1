import argparse
import math
import re
import sys

import numpy as np


class InputError(Exception):
    """The file or the options cannot give a measurement."""


def read_wrdata(path, column):
    """Return (t, v) from column 0 and `column` of an ngspice wrdata file."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {path}: {e}")
    rows, where = [], []
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise InputError(f"{path}:{n}: non-numeric field in {line.strip()!r}")
        if not all(math.isfinite(x) for x in row):
            raise InputError(f"{path}:{n}: non-finite value in {line.strip()!r}")
        if rows and len(row) != len(rows[0]):
            raise InputError(f"{path}:{n}: {len(row)} columns, line {where[0]} has {len(rows[0])}")
        rows.append(row)
        where.append(n)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} samples, need at least 2")
    data = np.array(rows)
    if not 1 <= column < data.shape[1]:
        raise InputError(f"--column {column}: the file has columns 0..{data.shape[1] - 1}, time in 0")
    t, v = data[:, 0], data[:, column]
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise InputError(f"{path}:{where[bad[0] + 1]}: time not increasing")
    if np.array_equal(v, t):
        raise InputError(f"--column {column} is a time column")
    return t, v


def clip(t, v, a, b):
    """The piecewise-linear waveform on [a, b]: the samples inside plus interpolated ends."""
    inside = (t > a) & (t < b)
    ts = np.concatenate(([a], t[inside], [b]))
    return ts, np.interp(ts, t, v)


def final_window(t, v, a, b):
    """Time-weighted mean and max - min of v over [a, b]."""
    ts, vs = clip(t, v, a, b)
    mean = np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2 / (b - a)
    return mean, vs.max() - vs.min()


def last_exit(t, v, final, tol, t_from):
    """Time of the last exit from |v - final| <= tol seen from t_from on: 0 if v never leaves
    the band, None if v is still outside it at the last sample."""
    ts, vs = clip(t, v, t_from, t[-1])
    out = np.abs(vs - final) > tol
    if out[-1]:
        return None
    if not out.any():
        return 0.0
    k = np.flatnonzero(out)[-1]
    edge = final + tol if vs[k] > final else final - tol
    return ts[k] + (edge - vs[k]) / (vs[k + 1] - vs[k]) * (ts[k + 1] - ts[k])


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.settle",
        description="Settling time (last exit from a band around the final value) of an "
                    "ngspice wrdata waveform; prints NAME = value in ms.")
    parser.add_argument("file", help="ngspice wrdata output")
    parser.add_argument("--name", required=True, help="figure name printed as NAME = value")
    parser.add_argument("--band", type=float, required=True,
                        help="band half-width as a fraction of |final| (0.01 for +-1 %%)")
    parser.add_argument("--final", type=float, nargs=2, required=True, metavar=("T0", "T1"),
                        help="final window in seconds; final = time-weighted mean over it")
    limit = parser.add_mutually_exclusive_group(required=True)
    limit.add_argument("--settled-abs", type=float, metavar="D",
                       help="settled if max - min over the final window < D")
    limit.add_argument("--settled-rel", type=float, metavar="F",
                       help="settled if max - min over the final window < F * |final|")
    parser.add_argument("--range", type=float, nargs=2, required=True, metavar=("LO", "HI"),
                        help="the final must lie in [LO, HI] (after --scale)")
    parser.add_argument("--column", type=int, default=1,
                        help="file column of the vector, 0-based; time is column 0 (default 1)")
    # argparse reads a separate "-1e9" as an option name: write it joined, --scale=-1e9
    parser.add_argument("--scale", type=float, default=1.0, help="factor applied to the vector")
    parser.add_argument("--from", dest="t_from", type=float, metavar="T",
                        help="check the band from T seconds on (default: the first sample)")
    parser.add_argument("--origin", type=float, default=0.0, metavar="T",
                        help="print the time from T seconds on (default 0)")
    parser.add_argument("--peak", metavar="NAME",
                        help="also print NAME = the peak from --from on over the final, in %%")
    args = parser.parse_args(argv)
    numbers = [args.band, *args.final, *args.range, args.scale]
    numbers += [x for x in (args.settled_abs, args.settled_rel, args.t_from, args.origin) if x is not None]
    if not all(math.isfinite(x) for x in numbers):
        parser.error("option values must be finite numbers")
    for name in (args.name, args.peak):
        if name is not None and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            parser.error(f"{name!r} is not a figure name")
    if args.peak == args.name:
        parser.error("--peak needs a name of its own")
    if not 0 < args.band < 1:
        parser.error("--band must be a fraction between 0 and 1")
    if not 0 <= args.final[0] < args.final[1]:
        parser.error("--final T0 T1 needs 0 <= T0 < T1")
    if (args.settled_abs if args.settled_abs is not None else args.settled_rel) <= 0:
        parser.error("the settled limit must be positive")
    if not args.range[0] < args.range[1]:
        parser.error("--range LO HI needs LO < HI")
    if args.scale == 0:
        parser.error("--scale must not be 0")
    return args


# The final comes from the same run, so a run still moving at its end, or a dead output with a
# band of zero width, would pass on the last exit alone. Such a run prints its stop time, which
# fails the limit by itself, and a note with the reason.
def measure(args):
    """Return (time in ms, reason or None, peak in % or None) for parsed options `a`."""
    t, v = read_wrdata(args.file, args.column)
    v = v * args.scale
    t0, t1 = args.final
    if t1 > t[-1] and t1 - t[-1] <= 1e-6 * (t1 - t0):   # stop time written with 8 digits
        t1 = t[-1]
    if t0 < t[0] or t1 > t[-1]:
        raise InputError(f"final window {t0:g}..{t1:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    if not np.any((t >= t0) & (t <= t1)):
        raise InputError(f"no sample inside the final window {t0:g}..{t1:g} s")
    t_from = t[0] if args.t_from is None else args.t_from
    if not t[0] <= t_from < t[-1]:
        raise InputError(f"--from {t_from:g} s is outside the data {t[0]:g}..{t[-1]:g} s")

    final, spread = final_window(t, v, t0, t1)
    limit = args.settled_abs if args.settled_abs is not None else args.settled_rel * abs(final)
    tol = args.band * abs(final)
    reasons = []
    if not spread < limit:
        reasons.append(f"final not settled: max-min {spread:.4g} over {t0 * 1e3:g}..{t1 * 1e3:g} ms,"
                       f" limit {limit:.4g}")
    if not args.range[0] <= final <= args.range[1]:
        reasons.append(f"final {final:.6g} outside {args.range[0]:g}..{args.range[1]:g}")
    peak = None
    if not reasons and final > 0:
        peak = (clip(t, v, t_from, t[-1])[1].max() / final - 1) * 100
    t_exit = last_exit(t, v, final, tol, t_from)
    if t_exit is None:
        reasons.append(f"outside the band at the last sample: {v[-1]:.6g} against"
                       f" {final:.6g} +- {tol:.4g}")
    if reasons:
        return (t[-1] - args.origin) * 1e3, "; ".join(reasons), peak
    return max(t_exit - args.origin, 0.0) * 1e3, None, peak


def main(argv=None):
    args = parse(argv)
    try:
        figure, reason, peak = measure(args)
    except InputError as e:
        print(f"settle: error: {e}", file=sys.stderr)
        return 2
    print(f"{args.name} = {figure:.6g}")
    if args.peak and peak is not None:
        print(f"{args.peak} = {peak:.6g}")
    if reason:
        print(f"note: {args.name} is the stop time: {reason}")
    if args.peak and peak is None:
        print(f"note: no {args.peak}: the final is not a settled positive value in range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
