import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from meas.settle import final_window  # noqa: E402
FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]* = \S+$")

# waveforms are written as wrdata writes them (8 digits), times in ms

# startup row: +-1 % band, final from 5..6 ms, settled < 1 mV, 1.12..1.28 V
STARTUP = ["--name", "t_settle_ms", "--band", "0.01", "--final", "5e-3", "6e-3",
           "--settled-abs", "1e-3", "--range", "1.12", "1.28"]


def wrdata(path, t, *vectors, singlescale=False):
    """Write the vectors as `wrdata` does: `t v1 t v2 ...`, or `t v1 v2` with wr_singlescale."""
    with open(path, "w") as f:
        for i, time in enumerate(t):
            columns = [time] + [v[i] for v in vectors] if singlescale else \
                   [x for v in vectors for x in (time, v[i])]
            f.write("".join(f" {x:.8e} " for x in columns).rstrip() + " \n")
    return path


def pwl(points_ms, n=6001):
    """A piecewise-linear waveform through (t in ms, v) corners, sampled on n even points
    plus the corners themselves (linear interpolation between samples is then exact)."""
    corners = np.array([point[0] for point in points_ms]) * 1e-3
    t = np.unique(np.round(np.concatenate((np.linspace(corners[0], corners[-1], n), corners)), 12))
    return t, np.interp(t, corners, [point[1] for point in points_ms])


def run(*args):
    return subprocess.run([sys.executable, "-m", "meas.settle", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def figure(result, name="t_settle_ms"):
    """The figure of a successful run, and its note line (or None)."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert FIGURE.match(lines[0]) and lines[0].startswith(name + " = "), result.stdout
    notes = [line for line in lines[1:] if line.startswith("note:")]
    assert len(lines) == 1 + len(notes) and len(notes) <= 1, result.stdout
    return float(lines[0].split(" = ")[1]), (notes[0] if notes else None)


def step(t, delay, tau, vfinal=1.2):
    """First-order step 0 -> vfinal starting at `delay`."""
    return np.where(t < delay, 0.0, vfinal * (1 - np.exp(-(t - delay) / tau)))


# the known signal

DELAY, TAU = 0.3e-3, 0.25e-3
T_STEP = (DELAY + TAU * math.log(100)) * 1e3      # 1 % last exit: 1.451293 ms


def test_first_order_step_even(tmp_path):
    t = np.linspace(0, 6e-3, 12001)                # 0.5 us steps
    value, note = figure(run(wrdata(tmp_path / "w", t, step(t, DELAY, TAU)), *STARTUP))
    assert note is None
    # 0.5 us of sampling and 6 printed digits; a wrong edge (2 %) or tau*ln(50) is 0.17 ms off
    assert value == pytest.approx(T_STEP, abs=2e-4)


def test_first_order_step_uneven(tmp_path):
    """Random sample spacing (0.05..2 us, fixed seed), as ngspice's variable time step gives."""
    rng = np.random.default_rng(5)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.05e-6, 2e-6, 6000))))
    t = t[t < 6e-3]
    t = np.append(t, 6e-3)
    value, note = figure(run(wrdata(tmp_path / "w", t, step(t, DELAY, TAU)), *STARTUP))
    assert note is None
    assert value == pytest.approx(T_STEP, abs=5e-4)


def test_final_is_time_weighted():
    """Ramp v = t on [0, 1] with samples crowded at the low end: the sample mean is near 0.1,
    the time-weighted mean 0.5; max - min is the full 1."""
    t = np.concatenate((np.linspace(0, 0.2, 200, endpoint=False), [0.6, 1.0]))
    mean, spread = final_window(t, t.copy(), 0.0, 1.0)
    assert mean == pytest.approx(0.5, abs=1e-12)
    assert spread == pytest.approx(1.0)
    mean, spread = final_window(t, t.copy(), 0.25, 0.75)   # ends between samples: interpolated
    assert mean == pytest.approx(0.5, abs=1e-12)
    assert spread == pytest.approx(0.5)


# overshoot and ringing: which side, which excursion
# Final 1.2 V, band 1.188..1.212 V. Corners in (ms, V); expected crossings worked out below.

@pytest.mark.parametrize("corners, expect", [
    # under, then over: last exit from the upper side, 1.236 -> 1.2 over 2..3 ms:
    # 1.212 at 2 + 0.024/0.036 = 2.666667 ms (the lower edge would give 3.333 ms)
    ([(0, 0), (1, 1.15), (2, 1.236), (3, 1.2), (6, 1.2)], 2 + 0.024 / 0.036),
    # over, then under: last exit from the lower side, 1.17 -> 1.2 over 2..3 ms:
    # 1.188 at 2 + 0.018/0.03 = 2.6 ms (the upper edge would give 3.4 ms)
    ([(0, 0), (1, 1.25), (2, 1.17), (3, 1.2), (6, 1.2)], 2.6),
], ids=["upper_last", "lower_last"])
def test_ringing_side(tmp_path, corners, expect):
    t, v = pwl(corners)
    value, note = figure(run(wrdata(tmp_path / "w", t, v), *STARTUP))
    assert note is None
    assert value == pytest.approx(expect, abs=1e-5)


def test_ringing_smooth(tmp_path):
    """Damped ring 1.2 - 0.3 exp(-t/0.4 ms) cos(2 pi t / 0.5 ms): the last exit is where the
    envelope crosses the band at a peak or trough; checked against a dense numeric search."""
    t = np.linspace(0, 6e-3, 60001)
    v = 1.2 - 0.3 * np.exp(-t / 0.4e-3) * np.cos(2 * np.pi * t / 0.5e-3)
    k = np.flatnonzero(np.abs(v - 1.2) > 0.012)[-1]
    value, note = figure(run(wrdata(tmp_path / "w", t, v), *STARTUP))
    assert note is None
    assert t[k] * 1e3 <= value <= t[k + 1] * 1e3 + 1e-5
    # the envelope 0.3 exp(-t/tau) reaches 12 mV at tau ln 25 = 1.2876 ms: the last exit is
    # on the half period before that
    assert 1.2876 - 0.25 < value < 1.2876


def test_enters_and_leaves_twice(tmp_path):
    """In the band at 1..1.5 ms, out to 1.3 V at 2 ms, back in at 2.88 ms: the later exit counts."""
    t, v = pwl([(0, 0), (1, 1.2), (1.5, 1.2), (2, 1.3), (3, 1.2), (6, 1.2)])
    value, note = figure(run(wrdata(tmp_path / "w", t, v), *STARTUP))
    assert note is None
    assert value == pytest.approx(2.88, abs=1e-5)


def test_never_leaves_band(tmp_path):
    t = np.linspace(0, 6e-3, 601)
    value, note = figure(run(wrdata(tmp_path / "w", t, np.full_like(t, 1.2)), *STARTUP))
    assert (value, note) == (0.0, None)


def test_from(tmp_path):
    """--from T: the band is checked from T on, the value at T interpolated."""
    t = np.linspace(0, 6e-3, 12001)
    path = wrdata(tmp_path / "w", t, step(t, DELAY, TAU))
    value, _ = figure(run(path, *STARTUP, "--from", "1e-3"))           # still outside at 1 ms
    assert value == pytest.approx(T_STEP, abs=2e-4)
    value, _ = figure(run(path, *STARTUP, "--from", "2e-3"))           # inside from 2 ms on
    assert value == 0.0


# no settled final: the stop time is the figure

def test_still_slewing(tmp_path):
    """VREF slewing at 0.2 V/ms to the end: final 1.1 V looks in range for a looser range, but
    the final window spans 0.2 V; the stop time 6 ms is printed."""
    t = np.linspace(0, 6e-3, 601)
    value, note = figure(run(wrdata(tmp_path / "w", t, 200 * t), *STARTUP[:-2], "1.0", "1.28"))
    assert value == pytest.approx(6.0)
    assert "not settled" in note


def test_short_run_ends_slewing(tmp_path):
    """The R5 case: a run that stops at 2 ms while slewing at 2 V/ms (0 V at 1.4 ms, 1.2 V at
    2 ms), final window at its own end: a final taken as v(2 ms) would pass at 1.99 ms."""
    t = np.linspace(0, 2e-3, 201)
    v = np.maximum(2000 * (t - 1.4e-3), 0.0)
    value, note = figure(run(wrdata(tmp_path / "w", t, v), "--name", "t_settle_ms", "--band",
                             "0.01", "--final", "1e-3", "2e-3", "--settled-abs", "1e-3",
                             "--range", "1.12", "1.28"))
    assert value == pytest.approx(2.0)
    assert "not settled" in note


def test_outside_band_at_last_sample(tmp_path):
    """Final window 4..5 ms settled at 1.2 V, then a drift to 1.25 V by 6 ms."""
    t, v = pwl([(0, 0), (1, 1.2), (5.5, 1.2), (6, 1.25)])
    args = STARTUP.copy()
    args[args.index("--final") + 1: args.index("--final") + 3] = ["4e-3", "5e-3"]
    value, note = figure(run(wrdata(tmp_path / "w", t, v), *args))
    assert value == pytest.approx(6.0)
    assert "outside the band at the last sample" in note


@pytest.mark.parametrize("level", [1.05, 1.35, 0.0], ids=["low", "high", "dead_output"])
def test_final_out_of_range(tmp_path, level):
    t = np.linspace(0, 6e-3, 12001)
    value, note = figure(run(wrdata(tmp_path / "w", t, step(t, DELAY, TAU, level)), *STARTUP))
    assert value == pytest.approx(6.0)
    assert "outside 1.12..1.28" in note


def test_final_not_settled(tmp_path):
    """A 2 mV peak-to-peak ripple left at 5..6 ms (limit 1 mV): stop time, not the exit time."""
    t = np.linspace(0, 6e-3, 12001)
    v = step(t, DELAY, TAU) + 1e-3 * np.sin(2 * np.pi * t / 0.2e-3)
    value, note = figure(run(wrdata(tmp_path / "w", t, v), *STARTUP))
    assert value == pytest.approx(6.0)
    assert "not settled" in note and "outside" not in note


def test_igen_start_current(tmp_path):
    """igen_start style: a supply-branch current (negative, in A) scaled to nA, +-5 % band,
    settled within 1 % of final, 10 nA nominal +-50 %; the 5 % exit is tau ln 20 after the delay.
    A negative value in exponent form needs the `--scale=-1e9` spelling (argparse)."""
    t = np.linspace(0, 6e-3, 12001)
    current = -step(t, DELAY, TAU, 10e-9)
    args = ["--name", "t_start_ms", "--band", "0.05", "--final", "5e-3", "6e-3",
            "--settled-rel", "0.01", "--range", "5", "15", "--scale=-1e9"]
    value, note = figure(run(wrdata(tmp_path / "w", t, current), *args), "t_start_ms")
    assert note is None
    assert value == pytest.approx((DELAY + TAU * math.log(20)) * 1e3, abs=2e-4)


@pytest.mark.parametrize("singlescale, column", [(False, 3), (True, 2)])
def test_second_vector(tmp_path, singlescale, column):
    """`wrdata f v(a) v(b)` (pairs `t a t b`) and the wr_singlescale layout (`t a b`)."""
    t = np.linspace(0, 6e-3, 12001)
    path = wrdata(tmp_path / "w", t, np.zeros_like(t), step(t, DELAY, TAU), singlescale=singlescale)
    value, note = figure(run(path, *STARTUP, "--column", column))
    assert note is None
    assert value == pytest.approx(T_STEP, abs=2e-4)


# faulty input: non-zero exit, a message, no figure

GOOD = " 0.00000000e+00  0.00000000e+00 \n 3.00000000e-03  1.20000000e+00 \n" \
       " 5.50000000e-03  1.20000000e+00 \n 6.00000000e-03  1.20000000e+00 \n"

BAD_FILES = {
    "empty": "",
    "blank_lines_only": "\n  \n",
    "text_in_column": GOOD.replace(" 1.20000000e+00 \n 5.5", " abc \n 5.5"),
    "ragged_line": GOOD.replace(" 3.00000000e-03  1.20000000e+00 \n",
                                " 3.00000000e-03  1.20000000e+00  1.0 \n"),
    "short_line": GOOD + " 6.10000000e-03 \n",
    "nan_value": GOOD.replace(" 1.20000000e+00 \n 5.5", " nan \n 5.5"),
    "decreasing_time": GOOD + " 5.90000000e-03  1.20000000e+00 \n",
    "repeated_time": GOOD + " 6.00000000e-03  1.20000000e+00 \n",
    "one_sample": " 5.50000000e-03  1.20000000e+00 \n",
    "window_beyond_data": GOOD.replace("6.00000000e-03", "4.00000000e-03")
                              .replace("5.50000000e-03", "3.50000000e-03"),
    "no_sample_in_window": " 0.00000000e+00  0.00000000e+00 \n 4.00000000e-03  1.20000000e+00 \n"
                           " 7.00000000e-03  1.20000000e+00 \n",
    "binary": "\x00\x01\x02",
}


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == "", result.stdout
    assert result.stderr.strip() and "Traceback" not in result.stderr, result.stderr


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_file(tmp_path, name):
    path = tmp_path / "w"
    path.write_text(BAD_FILES[name])
    assert_refused(run(path, *STARTUP))


def test_missing_file(tmp_path):
    assert_refused(run(tmp_path / "nothing_here", *STARTUP))


def test_good_file_passes(tmp_path):
    """The base of the BAD_FILES cases is itself accepted (the faults are the edits)."""
    path = tmp_path / "w"
    path.write_text(GOOD)
    value, note = figure(run(path, *STARTUP))
    assert note is None and 0 < value < 3


@pytest.mark.parametrize("change", [
    ["--band", "-0.01"], ["--band", "nan"], ["--final", "6e-3", "5e-3"], ["--range", "1.3", "1.1"],
    ["--settled-abs", "0"], ["--scale", "0"], ["--column", "5"], ["--column", "0"],
    ["--column", "2"],                      # a time column of the `t a t b` layout
    ["--from", "7e-3"], ["--name", "t settle"], ["--settled-rel", "0.01"],   # both limits
    ["--unknown"],
], ids=lambda c: "_".join(c))
def test_bad_option(tmp_path, change):
    t = np.linspace(0, 6e-3, 601)
    path = wrdata(tmp_path / "w", t, np.full_like(t, 1.2), np.full_like(t, 1.2))
    args = STARTUP.copy()
    if change[0] in args:
        i = args.index(change[0])
        args[i + 1: i + len(change)] = change[1:]
    else:
        args += change
    assert_refused(run(path, *args))


@pytest.mark.parametrize("drop", ["--name", "--band", "--final", "--settled-abs", "--range"])
def test_missing_option(tmp_path, drop):
    t = np.linspace(0, 6e-3, 601)
    path = wrdata(tmp_path / "w", t, np.full_like(t, 1.2))
    args = STARTUP.copy()
    i = args.index(drop)
    del args[i: i + (3 if drop in ("--final", "--range") else 2)]
    assert_refused(run(path, *args))


# peak over the final

PEAK = STARTUP + ["--peak", "peak_pct"]


def figures(result):
    """Every NAME = value line of a successful run, and its notes."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = dict(line.split(" = ") for line in lines if FIGURE.match(line))
    notes = [line for line in lines if line.startswith("note:")]
    assert len(values) + len(notes) == len(lines), result.stdout
    return {k: float(v) for k, v in values.items()}, notes


def test_known_overshoot(tmp_path):
    # 1.3 V at 0.5 ms over a final of 1.25 V: 4 %, not 2 or 8 (a factor of 2) nor 0.04
    t, v = pwl([(0, 0), (0.5, 1.3), (1.0, 1.25), (6, 1.25)])
    values, notes = figures(run(wrdata(tmp_path / "w", t, v), *PEAK))
    assert values["peak_pct"] == pytest.approx(4.0, abs=1e-3)
    assert values["t_settle_ms"] == pytest.approx(0.5 + 0.5 * (1.3 - 1.2625) / 0.05, abs=1e-3)
    assert notes == []


@pytest.mark.parametrize("first, second", [(1.2875, 1.325), (1.325, 1.2875)])
def test_unequal_peaks_either_order(tmp_path, first, second):
    t, v = pwl([(0, 0), (0.4, first), (0.8, 1.25), (1.2, second), (1.6, 1.25), (6, 1.25)])
    values, _ = figures(run(wrdata(tmp_path / "w", t, v), *PEAK))
    assert values["peak_pct"] == pytest.approx(6.0, abs=1e-3)


def test_monotonic_rise_has_no_peak(tmp_path):
    t = np.linspace(0, 6e-3, 12001)
    values, _ = figures(run(wrdata(tmp_path / "w", t, step(t, DELAY, TAU, 1.25)), *PEAK))
    assert 0 <= values["peak_pct"] < 1e-4


def test_peak_from(tmp_path):
    # a 10 % surge before the dip is left out with --from, a 2 % one after it counts
    t, v = pwl([(0, 0), (0.5, 1.375), (1, 1.25), (3, 1.25), (3.1, 0.8), (4, 0.8),
                (4.3, 1.275), (4.6, 1.25), (8, 1.25)])
    args = ["--name", "t_back_ms", "--band", "0.01", "--final", "7.5e-3", "8e-3",
            "--settled-abs", "1e-3", "--range", "1.12", "1.28", "--peak", "peak_pct"]
    values, _ = figures(run(wrdata(tmp_path / "w", t, v), *args, "--from", "4.0e-3"))
    assert values["peak_pct"] == pytest.approx(2.0, abs=1e-3)
    values, _ = figures(run(wrdata(tmp_path / "w", t, v), *args))
    assert values["peak_pct"] == pytest.approx(10.0, abs=1e-3)


def test_origin(tmp_path):
    # step at 3.0..3.01 ms, back in the band at 3.3775 ms: 0.3675 ms after the step's end
    t, v = pwl([(0, 1.25), (3, 1.25), (3.01, 1.3), (3.5, 1.25), (6, 1.25)])
    args = ["--name", "t_back_ms", "--band", "0.01", "--final", "5.5e-3", "6e-3",
            "--settled-abs", "1e-3", "--range", "1.12", "1.28", "--from", "3e-3",
            "--origin", "3.01e-3", "--peak", "peak_pct"]
    values, _ = figures(run(wrdata(tmp_path / "w", t, v), *args))
    assert values["t_back_ms"] == pytest.approx(0.3675, abs=1e-3)
    assert values["peak_pct"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("corners", [[(0, 1.25), (6, 1.25)],
                                     [(0, 1.25), (3, 1.25), (3.004, 1.3), (3.008, 1.25), (6, 1.25)]])
def test_origin_back_before_it(tmp_path, corners):
    # never out of the band, or back in it before the origin: 0, never negative
    t, v = pwl(corners)
    args = ["--name", "t_back_ms", "--band", "0.01", "--final", "5.5e-3", "6e-3",
            "--settled-abs", "1e-3", "--range", "1.12", "1.28", "--origin", "3.01e-3"]
    values, _ = figures(run(wrdata(tmp_path / "w", t, v), *args))
    assert values["t_back_ms"] == 0


def test_dead_output_has_no_peak(tmp_path):
    t, v = pwl([(0, 0), (6, 0)])
    values, notes = figures(run(wrdata(tmp_path / "w", t, v), *PEAK))
    assert "peak_pct" not in values
    assert values["t_settle_ms"] == pytest.approx(6.0)
    assert any("no peak_pct" in n for n in notes)


def test_peak_garbled_file(tmp_path):
    path = tmp_path / "w"
    path.write_text(" 0.0 0.0\n 1.0e-3 1.3\n 2.0e-3 abc\n 6.0e-3 1.25\n")
    result = run(path, *PEAK)
    assert result.returncode == 2 and result.stdout == ""


@pytest.mark.parametrize("peak", ["t_settle_ms", "9peak", "peak pct"])
def test_bad_peak_name(tmp_path, peak):
    t, v = pwl([(0, 0), (6, 1.25)])
    result = run(wrdata(tmp_path / "w", t, v), *STARTUP, "--peak", peak)
    assert result.returncode == 2 and result.stdout == ""
