#!/usr/bin/env python3
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff")
OUT = os.path.join(ROOT, "doc", "plots")
DOC_RUNS = os.path.join(ROOT, "doc", "runs")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]


def load(path, column=1, delimiter=None, skip=0):
    if not os.path.isfile(path):
        sys.exit(f"plot_curves: {path} is missing: run `make plots` (it runs the benches first)")
    try:
        data = np.loadtxt(path, delimiter=delimiter, skiprows=skip)
    except ValueError as e:
        sys.exit(f"plot_curves: {path} is not a table of numbers: {e}")
    if (data.ndim != 2 or data.shape[0] < 2 or data.shape[1] <= column
            or not np.all(np.isfinite(data[:, column]))):
        sys.exit(f"plot_curves: {path} holds no curve")
    return data[:, 0], data[:, column]


def samples(path):
    """vref_v of every sample whose status is ok in the mismatch record's CSV."""
    if not os.path.isfile(path):
        sys.exit(f"plot_curves: {path} is missing: run `make run-mc300` first")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    try:
        values = np.array([float(row["vref_v"]) for row in rows if row["status"] == "ok"])
    except (KeyError, ValueError) as e:
        sys.exit(f"plot_curves: {path} is garbled: {e}")
    if values.size < 30 or not np.all(np.isfinite(values)):
        sys.exit(f"plot_curves: {path} holds fewer than 30 good samples")
    return values, len(rows)


def corner_curves(ax, bench):
    """VREF in mV at the five corners from BENCH.txt of the bench's run folders."""
    for corner in CORNERS:
        x, v = load(os.path.join(RUNS, f"quotaref.sim.{bench}", "spec", bench, corner, f"{bench}.txt"))
        ax.plot(x, v * 1e3, label=corner)


def save(fig, ax, xlabel, ylabel, title, name):
    """Label, grid and legend the axes, and write doc/plots/NAME."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name))


def main():
    os.makedirs(OUT, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    corner_curves(ax, "tc")
    save(fig, ax, "temperature (C)", "VREF (mV)",
         "quotaref: VREF against temperature (tc bench, extracted core)", "vref_vs_temp.png")

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner in ("tt", "ss_cold"):
        for vdd in ("2.5", "3.6"):
            t, v = load(os.path.join(RUNS, "quotaref.sim.startup", "spec", "startup", f"{corner}_vdd_{vdd}",
                                     "startup.txt"))
            ax.plot(t * 1e3, v, label=f"{corner}, {vdd} V")
    ax.axvline(2.0, color="k", lw=0.8, ls="--")
    save(fig, ax, "time (ms)", "VREF (V)",
         "quotaref: start-up from a 10 us ramp into 20 pF (startup bench)", "startup.png")

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    corner_curves(ax, "line")
    save(fig, ax, "VBAT (V)", "VREF (mV)",
         "quotaref: VREF against the supply (line bench, extracted core)", "line.png")

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    frequency, psrr = load(os.path.join(DOC_RUNS, "psrr_sweep.csv"), delimiter=",", skip=1)
    ax.semilogx(frequency, psrr, label="tt, 3.0 V, 27 C, 20 pF")
    ax.axhline(35.0, color="k", lw=0.8, ls="--")
    save(fig, ax, "frequency (Hz)", "PSRR (dB)",
         "quotaref: PSRR against frequency (psrr_sweep record, extracted core)", "psrr.png")

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    v, count = samples(os.path.join(DOC_RUNS, "mc300_vref.csv"))
    ax.hist(v * 1e3, bins=30, label=f"{v.size} of {count} samples, sigma {np.std(v, ddof=1) * 1e3:.2f} mV")
    save(fig, ax, "VREF (mV)", "samples",
         "quotaref: mismatch at tt, 3.0 V, 27 C (mc300 record, extracted core)", "mc300_hist.png")

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    model_run = os.path.join(RUNS, "quotaref.sim.model", "spec", "model", "tt")
    t, whole = load(os.path.join(model_run, "whole_temp.txt"))
    t_model, model = load(os.path.join(model_run, "model_temp.txt"))
    if not np.allclose(t, t_model):
        sys.exit("plot_curves: the model and the whole reference were not run at the same temperatures")
    ax.plot(t, whole * 1e3, label="transistors (extracted core)")
    ax.plot(t, model * 1e3, "--", label="qr_model.va")
    ax2 = ax.twinx()
    ax2.plot(t, (model - whole) * 1e6, color="tab:red", lw=0.8, label="model - transistors")
    ax2.set_ylabel("difference (uV)", color="tab:red")
    save(fig, ax, "temperature (C)", "VREF (mV)",
         "quotaref: model against the transistors at tt (model bench)", "model_vs_whole.png")


if __name__ == "__main__":
    main()
