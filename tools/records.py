#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)=(?P<value>\S+)$")
ERROR = re.compile(r"^\s*error\b|simulation\(s\) aborted|doAnalyses:", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)

EXTRACTED = ("the extracted core (qr_core drawn by layout/qr_core.tcl, capacitance extracted by "
             "signoff) with the schematic buffer qr_buf")


class InputError(Exception):
    """An input that cannot give a record."""


class Run:
    """One result line of `signoff sim`: a bench at a corner and point, with its figures or,
    when the run failed, the reason signoff gave."""

    def __init__(self, bench, where, figures, reason):
        self.bench = bench
        self.where = where
        self.figures = figures
        self.reason = reason

    def point(self):
        """The `at` values of the line, e.g. {'tramp': '0.0001', 'vdd': '3.0'}."""
        return dict(word.split("=", 1) for word in self.where.split()[1:])

    def folder(self):
        """The run folder name signoff gives this point: `tt_tramp_0.0001_vdd_3.0`."""
        return self.where.replace("=", "_").replace(" ", "_")


def core_unextracted(folder):
    """None when the run's cells hold the extracted qr_core and the schematic qr_buf, else
    the reason."""
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        return f"cannot read {path}: {e}"
    heads = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "qr_core"]]
    if len(heads) != 1 or heads[0] == 0 or "extracted" not in lines[heads[0] - 1]:
        return f"{path}: qr_core is not the extracted netlist"
    bufs = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "qr_buf"]]
    if len(bufs) != 1 or "extracted" in lines[bufs[0] - 1]:
        return f"{path}: qr_buf is not the one schematic netlist"
    return None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise InputError(f"{what}: {text!r} is not finite")
    return value


def read_log(path, bench):
    """The result lines of `bench` in a `signoff sim` output, in order; mismatch summaries
    (ranges, not figures) are left out. A line that is neither figures nor a failure
    reason is an error."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {path}: {e}")
    runs = []
    for n, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match["bench"] != bench or " mismatch" in match["where"]:
            continue
        words = match["rest"].split(", ")
        pairs = [FIGURE.match(word) for word in words]
        if all(pairs):
            figures = {pair["name"]: number(pair["value"], f"{path}:{n}: {pair['name']}") for pair in pairs}
            runs.append(Run(bench, match["where"], figures, None))
        elif not any(pairs):
            runs.append(Run(bench, match["where"], {}, match["rest"]))
        else:
            raise InputError(f"{path}:{n}: garbled result line {line!r}")
    if not runs:
        raise InputError(f"{path}: no result line of bench {bench}")
    return runs


def read_columns(path, columns):
    """Rows of a wrdata file (with wr_singlescale: `x y ...`) of exactly `columns` numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {path}: {e}")
    rows = []
    for n, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise InputError(f"{path}:{n}: {len(fields)} columns, expected {columns}")
        rows.append([number(x, f"{path}:{n}") for x in fields])
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} rows, need at least 2")
    return rows


def statistics(values):
    """Mean, sample standard deviation (n - 1), minimum and maximum."""
    if len(values) < 2:
        raise InputError(f"{len(values)} values, need at least 2 for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(x) for x in row) + " |" for row in rows]
    return "\n".join(lines)


def missing(run, names):
    """The reason a run gives no figure for one of `names`, or None."""
    if run.reason:
        return f"{run.where}: run failed: {run.reason}"
    lost = [n for n in names if n not in run.figures]
    if lost:
        return f"{run.where}: no {', '.join(lost)} (the bench's own note is in its run.log)"
    return None


def only_run(runs, names):
    if len(runs) != 1:
        raise InputError(f"{len(runs)} result lines of {runs[0].bench}, expected one (tt)")
    run = runs[0]
    return run, missing(run, names)


def run_notes(folder):
    """The `note:` lines a bench printed in its run.log (why it gave no figure)."""
    try:
        text = (Path(folder) / "run.log").read_text()
    except (OSError, UnicodeDecodeError):
        return []
    return [line.strip() for line in text.splitlines() if line.strip().startswith("note:")]


def short_figure(x):
    return f"{x:.0f}" if abs(x) >= 1e4 else f"{x:.4g}"


def four_digits(x):
    return f"{x:.4g}"


def five_digits(x):
    return f"{x:.5g}"


OPERATING_POINT = [("generator current i0_na", "i0_na", four_digits, "nA"),
                   ("VREF at the operating point", "vref_v", five_digits, "V")]


def tt_run(args, bench, intro, rows):
    """The one tt run of a single-point record: the intro and the table of its figures (rows of
    label, figure, format, unit), the reasons it failed, and whether anything is left to read
    (False when signoff gave a failure reason instead of figures)."""
    run, why = only_run(read_log(args.log, bench), [name for _, name, _, _ in rows])
    folder = Path(args.runs) / "tt"
    out, failed = [intro, ""], []
    if why:
        failed += [why] + run_notes(folder)
        if run.reason:
            return folder, out, failed, False
    else:
        out += [table(["figure", "value", "unit"],
                      [[label, form(run.figures[name]), unit] for label, name, form, unit in rows]), ""]
    why = core_unextracted(folder)
    if why:
        failed.append(why)
    return folder, out, failed, True


# noise

def noise_parts(path):
    """Integrated output noise (V^2) of every generator, from `print all` of the noise2
    plot, with the devices (the entries that are no generator of another entry) and the
    grand total."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {path}: {e}")
    parts, total = {}, None
    for n, line in enumerate(lines, 1):
        if not line.startswith("onoise_total"):
            continue
        match = re.match(r"^(\S+) = (\S+)\s*$", line)
        if not match:
            raise InputError(f"{path}:{n}: garbled line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise InputError(f"{path}:{n}: {match[2]!r} is not a number")
        if match[1] == "onoise_total":
            total = value
        else:
            parts[match[1][len("onoise_total") + 1:]] = value
    if total is None or not parts:
        raise InputError(f"{path}: no onoise_total or no generator")
    devices = {k: v for k, v in parts.items()
               if not any(k[:i] in parts for i, char in enumerate(k) if char in "._" and i)}
    return total, parts, devices


def device_group(name, netlist):
    """(model, nets) of the noise entry `q.xcore.x130.qsky130_fd_pr__pnp_05v5_w3p40l3p40`,
    the nets from the instance line in the cells' netlist; devices alike share a group."""
    match = re.match(r"^[a-z]\.(\S+?)\.[a-z](sky130_fd_pr__\S+)$", name)
    if not match:
        return name, ""
    path, model = match[1], match[2]
    instance = path.rsplit(".", 1)[-1].lower()
    for line in netlist:
        words = line.split()
        if not words or words[0].lower() != instance:
            continue
        for k, word in enumerate(words[1:], 1):
            if word.lower() == model:
                scope = path.rsplit(".", 1)[0]
                return f"{word[len('sky130_fd_pr__'):]} in {scope}", " ".join(words[1:k])
    return f"{model[len('sky130_fd_pr__'):]} in {path}", "?"


def noise(args):
    folder, out, failed, more = tt_run(
        args, "noise",
        f"Output noise of VREF at typical (tt, 3.0 V, 27 C), {EXTRACTED}, 20 pF load "
        "(benches/noise.sp). The figures are an estimate from ngspice .noise: small-signal, "
        "linearised at the DC operating point. The supply source is taken as noiseless "
        "behind its 10 ohm resistor.",
        OPERATING_POINT + [
            ("output noise density at 10 Hz", "onoise_10hz_nv", short_figure, "nV/sqrt(Hz)"),
            ("output noise density at 1 kHz", "onoise_1khz_nv", short_figure, "nV/sqrt(Hz)"),
            ("output noise, 0.1 Hz to 10 Hz", "onoise_band_uv", four_digits, "uV rms")])
    if not more:
        return out, failed
    rows = read_columns(folder / "noise.txt", 2)
    decades = [row for row in rows if abs(math.log10(row[0]) - round(math.log10(row[0]))) < 1e-6]
    densities = [[f"{row[0]:g}", short_figure(math.sqrt(row[1]) * 1e9) if row[1] > 0
                  else f"not positive ({row[1]:.3g} V^2/Hz)"] for row in decades]
    out += ["Output noise density at each decade (the curve, in V^2/Hz against Hz, is noise.txt "
            "in the run folder):", "", table(["f (Hz)", "nV/sqrt(Hz)"], densities), ""]

    total, parts, devices = noise_parts(folder / "noise_parts.txt")
    bad = {k: v for k, v in parts.items() if not math.isfinite(v) or v < 0}
    try:
        netlist = (folder / "cells.spice").read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        netlist = []
    groups = {}
    for name, value in devices.items():
        key = device_group(name, netlist)
        count, power = groups.get(key, (0, 0.0))
        groups[key] = (count + 1, power + value)
    top = sorted(groups.items(), key=lambda item: -item[1][1])[:6]
    shares = [[model, nets, count, f"{power:.3g}", f"{100 * power / total:.1f}"]
              for (model, nets), (count, power) in top]
    pnp = sum(v for k, v in devices.items() if k.startswith("q."))
    flicker = sum(v for k, v in parts.items() if k.endswith("1overf"))
    out += [f"Largest contributors, integrated from 0.1 Hz to 1 MHz (total {total:.4g} V^2, "
            f"{math.sqrt(total) * 1e6:.4g} uV rms):", "",
            table(["device", "nets (d g s b, or c b e)", "count", "V^2", "share (%)"], shares), "",
            f"The pnp_05v5 devices together give {100 * pnp / total:.1f} % of it, and the "
            f"flicker (1/f) generators of all devices {100 * flicker / total:.1f} %."]
    if bad:
        worst = min(bad.items(), key=lambda item: item[1] if math.isfinite(item[1]) else -math.inf)
        failed.append(f"{len(bad)} noise generators are negative or not finite (worst {worst[0]} "
                      f"= {worst[1]:.3g} V^2): the kit's negative thermal noise of a fully-on "
                      "nfet_g5v0d10v5 makes the figures unreliable")
    else:
        out.append("No noise generator is negative or non-finite (the kit gives a fully-on "
                   "nfet_g5v0d10v5 negative thermal noise; none is seen here).")
    return out, failed


# psrr

def psrr(args):
    folder, out, failed, more = tt_run(
        args, "psrr_sweep",
        f"Supply rejection of VREF against frequency at typical (tt, 3.0 V, 27 C), {EXTRACTED}, "
        "20 pF load (benches/psrr_sweep.sp): AC analysis at the DC operating point, 1 V on "
        "the supply behind 10 ohm, 0.1 Hz to 1 MHz at 20 points a decade.",
        OPERATING_POINT + [(f"PSRR at {label}", f"psrr_{name}_db", four_digits, "dB")
                           for label, name in (("10 Hz", "10hz"), ("100 Hz", "100hz"),
                                               ("1 kHz", "1khz"), ("10 kHz", "10khz"))])
    if not more:
        return out, failed
    rows = read_columns(folder / "psrr_sweep.txt", 2)
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["freq_hz", "psrr_db"])
            writer.writerows([f"{row[0]:.6g}", f"{row[1]:.5g}"] for row in rows)
        out.append(f"The curve ({len(rows)} points) is {args.csv}.")
    worst = min(rows, key=lambda row: row[1])
    out.append(f"Least rejection in the sweep: {worst[1]:.4g} dB at {worst[0]:.4g} Hz.")
    return out, failed


# ripple against amplitude and frequency

RIPPLE_MVPP = (25, 50, 100)
RIPPLE_FREQS = (("100 kHz", "100e3"), ("200 kHz", "200e3"), ("500 kHz", "500e3"), ("1 MHz", "1e6"))


def ripple_sweep(args):
    """signoff's result line holds only the first figures of this bench, so the figures are
    read from the run's own echo lines in its run.log."""
    folder = Path(args.runs) / "tt"
    out = [f"VREF under sine ripple on the supply at typical (tt, 3.0 V, 27 C), {EXTRACTED}, "
           "20 pF load, with the p-well junctions the extraction misses (benches/ripple_sweep.sp, "
           "benches/pw2dn.inc). Each run starts from the seeded live state, holds the supply for "
           "50 us, then rides the ripple through 10 ohm for 1.2 ms at 50 points a period and "
           "reltol 1e-5; the shift is the mean of the last 100 us against the 50 us before, "
           "the ripple VREF's peak to peak over those 100 us.", ""]
    failed = []
    try:
        text = (folder / "run.log").read_text()
    except (OSError, UnicodeDecodeError) as e:
        return out, [f"cannot read {folder / 'run.log'}: {e}"]
    if ERROR.search(text):
        failed.append(f"{folder / 'run.log'} holds an ngspice error")
    values = {name: value for name, value in ECHO.findall(text)}
    shifts, ripples = [], []
    for mvpp in RIPPLE_MVPP:
        shift_row, pp_row = [f"{mvpp}"], [f"{mvpp}"]
        for _, freq in RIPPLE_FREQS:
            for row, kind in ((shift_row, "shift"), (pp_row, "pp")):
                name = f"{kind}_{mvpp}mvpp_{freq}_mv"
                if name not in values:
                    failed.append(f"{folder / 'run.log'}: no {name}")
                    row.append("none")
                else:
                    row.append(four_digits(number(values[name], name)))
        shifts.append(shift_row)
        ripples.append(pp_row)
    header = ["supply ripple (mV pp)"] + [label for label, _ in RIPPLE_FREQS]
    out += ["Mean shift of VREF (mV):", "", table(header, shifts), "",
            "Ripple of VREF, peak to peak (mV):", "", table(header, ripples), ""]
    why = core_unextracted(folder)
    if why:
        failed.append(why)
    return out, failed


# ramps

def ramps(args):
    runs = read_log(args.log, "ramp")
    out = [f"Start-up of VREF from a linear supply ramp (0 V to VBAT in tramp) into 20 pF at typical "
           f"(tt, 27 C), {EXTRACTED} (benches/ramp.sp). Each run stops 6 ms after the ramp's end; "
           "the settling time is python3 -m meas.settle with the startup row's options (band "
           "1 %, final from the last 1 ms, settled within 1 mV, final in 1.12 to 1.28 V): the "
           "last exit from the band, from the start of the ramp.", ""]
    failed, rows = [], []
    for run in runs:
        point = run.point()
        if "tramp" not in point:
            raise InputError(f"{args.log}: {run.where}: no tramp in the point")
        tramp_ms = number(point["tramp"], "tramp") * 1e3
        vdd = point.get("vdd", "3.0")
        why = missing(run, ["t_settle_ms"]) or core_unextracted(Path(args.runs) / run.folder())
        post = Path(args.runs) / run.folder() / "post.log"
        if not why:
            try:
                notes = [line for line in post.read_text().splitlines() if line.startswith("note:")]
            except (OSError, UnicodeDecodeError) as e:
                raise InputError(f"cannot read {post}: {e}")
            if notes:
                why = f"{run.where}: not settled, the figure is the stop time: {notes[0]}"
        if why:
            failed += [why] + run_notes(Path(args.runs) / run.folder())
            rows.append([vdd, f"{tramp_ms:g}", "failed", "failed", ""])
            continue
        start = run.figures["t_settle_ms"]
        after = start - tramp_ms
        if after < 0:
            supply = number(vdd, "vdd") * start / tramp_ms
            note = (f"0 (within 1 % from {-after:.4g} ms before the ramp's end, "
                    f"at VBAT = {supply:.3g} V)")
        else:
            note = f"{after:.4g}"
        wave = read_columns(Path(args.runs) / run.folder() / "ramp.txt", 2)
        peak = max(wave, key=lambda row: row[1])
        rows.append([vdd, f"{tramp_ms:g}", f"{start:.4g}", note,
                     f"{peak[1]:.3g} at {peak[0] * 1e3:.3g} ms"])
    needed = {("3.0", "0.1"), ("3.0", "1"), ("3.0", "100")}
    lost = needed - {(row[0], row[1]) for row in rows}
    if lost:
        failed.append("no run for " + ", ".join(f"{t} ms at {v} V" for v, t in sorted(lost)))
    out.append(table(["VBAT (V)", "ramp (ms)", "settled, from the ramp's start (ms)",
                      "from the ramp's end (ms)", "peak VREF (V)"], rows))
    return out, failed


# mismatch

OP_FIGURES = ("vref_v", "idd_na", "i0_na")


def sample_values(folder, names=OP_FIGURES):
    """(seed, {name: value}, reason or None) of one mismatch sample's run folder."""
    log, deck = folder / "run.log", folder / "run.sp"
    try:
        seeds = SEED.findall(deck.read_text())
    except (OSError, UnicodeDecodeError):
        seeds = []
    seed = int(seeds[0]) if seeds else None
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return seed, {}, f"no run.log ({e.__class__.__name__})"
    values = {}
    for name, text_value in ECHO.findall(text):
        if name in names:
            try:
                values[name] = float(text_value)
            except ValueError:
                return seed, {}, f"{name} = {text_value!r} is not a number"
    if ERROR.search(text):
        return seed, values, "ngspice error in run.log"
    why = core_unextracted(folder)
    if why:
        return seed, values, why
    if seed is None:
        return None, values, "no .option seed in run.sp"
    lost = [n for n in names if n not in values]
    if lost:
        notes = run_notes(folder)
        return seed, values, "no " + ", ".join(lost) + (f" ({notes[0]})" if notes else "")
    if not all(math.isfinite(v) for v in values.values()):
        return seed, values, "a value is not finite"
    return seed, values, None


def read_samples(args, names=OP_FIGURES):
    """(number, seed, values, reason) of the samples args.first .. args.first + args.samples - 1
    in args.runs; a folder outside that range or a repeated seed is an error."""
    base = Path(args.runs)
    numbers = range(args.first, args.first + args.samples)
    samples = []
    for k in numbers:
        seed, values, why = sample_values(base / f"tt_sample_{k}", names)
        samples.append((k, seed, values, why))
    extra = [path.name for path in base.glob("tt_sample_*")
             if not re.fullmatch(r"tt_sample_([1-9]\d*)", path.name)
             or int(path.name.rsplit("_", 1)[1]) not in numbers]
    if extra:
        raise InputError(f"{base}: sample folders outside {numbers.start}..{numbers.stop - 1}: "
                         f"{', '.join(sorted(extra))}")
    seeds = [sample[1] for sample in samples if sample[1] is not None]
    if len(set(seeds)) != len(seeds):
        raise InputError(f"{base}: repeated seeds among the samples")
    return samples


def mc300(args):
    read_log(args.log, "op")
    samples = read_samples(args)
    good = [sample for sample in samples if sample[3] is None]
    bad = [sample for sample in samples if sample[3] is not None]
    if args.csv:
        with open(args.csv, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(["sample", "seed", "vref_v", "idd_na", "i0_na", "status"])
            for k, seed, values, why in samples:
                writer.writerow([k, "" if seed is None else seed] +
                                [values.get(n, "") for n in OP_FIGURES] +
                                ["ok" if why is None else "failed: " + why])

    out = [f"Mismatch of the op bench at typical (tt, 3.0 V, 27 C), {EXTRACTED}: "
           f"{args.samples} samples of the kit's device mismatch (MC_MM_SWITCH = 1), fixed "
           "seeds (.option seed = the sample number). Each sample is a 5 ms transient start-up "
           "from a 10 us supply ramp; VREF and the currents are the means over 4.5 to 5 ms.", ""]
    rows = []
    if len(good) >= 2:
        for name, unit, digits in (("vref_v", "V", 5), ("idd_na", "nA", 4), ("i0_na", "nA", 4)):
            mean, sigma, low, high = statistics([sample[2][name] for sample in good])
            rows.append([name, unit, f"{mean:.{digits}g}", f"{sigma:.4g}", f"{sigma / mean:.4%}",
                         f"{low:.{digits}g}", f"{high:.{digits}g}"])
        out += [table(["figure", "unit", "mean", "sigma", "sigma/mean", "min", "max"], rows), "",
                f"Statistics over the {len(good)} samples that gave figures; sigma is the sample "
                "standard deviation (n - 1)."]
    else:
        out.append(f"No statistics: only {len(good)} samples gave figures.")
    out.append(f"Failed samples: {len(bad)} of {args.samples}." +
               " A sample fails when its run folder or log is missing, its log holds an ngspice "
               "error, it prints no vref_v, idd_na or i0_na, or its qr_core is not the extracted one.")
    for k, seed, values, why in bad:
        out.append(f"    sample {k} (seed {seed}): {why}")
    if args.csv:
        out.append(f"Per-sample values: {args.csv} (sample, seed, vref_v, idd_na, i0_na, status).")
    failed = [f"{len(bad)} of {args.samples} samples failed"] if bad else []
    return out, failed


def tc_heldout(args):
    try:
        text = Path(args.log).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(f"cannot read {args.log}: {e}")
    if not re.search(r"^tc tt mismatch: ", text, re.MULTILINE):
        raise InputError(f"{args.log}: no mismatch line of bench tc at tt")
    names = ("tc_ppm", "vref_27c_v", "injector_vsg_v", "i0_min_na", "i0_max_na")
    samples = read_samples(args, names)
    good = [sample for sample in samples if sample[3] is None]
    bad = [sample for sample in samples if sample[3] is not None]
    out = [f"The tc bench at typical (tt, 3.0 V, 0 to 70 C every 2.5 C), {EXTRACTED}, over "
           f"{args.samples} samples of the kit's device mismatch drawn from another seed base "
           f"than the rows' own (.option seed = {args.first} .. {args.first + args.samples - 1}). "
           "Every point is an operating point seeded from the sample's own start-up at 0 C or "
           "from the point before; the bench gives tc_ppm only when the injectors are off and "
           "I0 is inside its band at every point.", ""]
    if len(good) >= 2:
        rows = []
        for name, unit, form in (("tc_ppm", "ppm/C", four_digits), ("vref_27c_v", "V", five_digits)):
            mean, sigma, low, high = statistics([sample[2][name] for sample in good])
            rows.append([name, unit, form(mean), f"{sigma:.3g}", form(low), form(high)])
        out += [table(["figure", "unit", "mean", "sigma", "min", "max"], rows), "",
                "Over the samples that gave figures (sigma with n - 1): the injectors' "
                f"source-gate voltage at most {max(s[2]['injector_vsg_v'] for s in good):.3g} V, "
                f"I0 from {min(s[2]['i0_min_na'] for s in good):.4g} to "
                f"{max(s[2]['i0_max_na'] for s in good):.4g} nA over the sweep."]
    else:
        out.append(f"No statistics: only {len(good)} samples gave figures.")
    out.append(f"Samples with no figure: {len(bad)} of {args.samples}.")
    for k, seed, values, why in bad:
        out.append(f"    sample {k} (seed {seed}): {why}")
    failed = [f"{len(bad)} of {args.samples} samples gave no figure"] if bad else []
    return out, failed


def parse(argv):
    parser = argparse.ArgumentParser(prog="tools/records.py",
                                     description="Summary of a record from `signoff sim` output.")
    parser.add_argument("record", choices=["noise", "psrr", "ramps", "mc300", "tc_heldout",
                                           "ripple_sweep"])
    parser.add_argument("log", help="the stdout of signoff sim")
    parser.add_argument("runs", help="the bench's run folder, OUT/spec/BENCH")
    parser.add_argument("--csv", help="write the curve (psrr) or the samples (mc300) here")
    parser.add_argument("--samples", type=int, default=300, help="samples run (default 300)")
    parser.add_argument("--first", type=int, default=1, help="the first sample's number (default 1)")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    return args


def main(argv=None):
    args = parse(argv)
    make = {"noise": noise, "psrr": psrr, "ramps": ramps, "mc300": mc300,
            "tc_heldout": tc_heldout, "ripple_sweep": ripple_sweep}[args.record]
    status = 0
    try:
        out, failed = make(args)
        print("\n".join(out))
        print()
        if failed:
            print("FAILED:")
            print("\n".join("    " + reason for reason in failed))
            status = 1
        else:
            print("Every run of this record gave its figures. The netlist of every run was "
                  "read: qr_core is the extracted one (\"qr_core, extracted by Magic\" in its "
                  "cells.spice) and qr_buf the schematic one.")
            if " on the schematic" in Path(args.log).read_text():
                print("The row lines of signoff sim below say \"on the schematic\"; the core "
                      "of these runs is still the extracted one, as read above.")
    except InputError as e:
        sys.stdout.flush()
        print(f"records: error: {e}", file=sys.stderr)
        status = 2
    try:
        log = Path(args.log).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        log = None
    if log is not None:
        print()
        print("The output of signoff sim:")
        print("\n".join("    " + line for line in log))
    return status


if __name__ == "__main__":
    sys.exit(main())
