import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

CELLS = """* The cells of bench x
* qr_core, extracted by Magic
.subckt qr_core vbat vss vptat ib
X130 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends
* qr_buf
.subckt qr_buf vbat vss inp inn out ib
.ends
"""
SCHEMATIC_CELLS = CELLS.replace("* qr_core, extracted by Magic", "* qr_core")


def run(*args):
    return subprocess.run([sys.executable, "tools/records.py", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def row(out, label):
    """The cells of the table row whose first cell is `label`."""
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == label:
            return cells
    raise AssertionError(f"no row {label!r} in\n{out}")


# mismatch samples

VREF = [1.20, 1.22, 1.24, 1.26]          # mean 1.23, sigma (n - 1) sqrt(0.002 / 3)
IDD = [150.0, 160.0, 170.0, 180.0]
I0 = [9.0, 10.0, 11.0, 12.0]


def mismatch(tmp_path, vref=VREF, drop=None, cells=CELLS):
    runs = tmp_path / "mc" / "spec" / "op"
    for k, (v, idd, i0) in enumerate(zip(vref, IDD, I0), 1):
        folder = runs / f"tt_sample_{k}"
        write(folder / "run.sp", f"* run\n.option seed={k} reltol=1e-4\n")
        write(folder / "cells.spice", cells)
        if k != drop:
            write(folder / "run.log", f"i0_na = {i0}\nvref_v = {v}\nidd_na = {idd}\n")
    log = write(tmp_path / "mc.log", "op tt: i0_na=10.4, vref_v=1.2512, idd_na=166.61\n"
                "op tt mismatch: vref_v=1.2..1.26(sigma 0.0258)\n")
    return log, runs


def test_mismatch_known_answer(tmp_path):
    log, runs = mismatch(tmp_path)
    table = tmp_path / "mc.csv"
    result = run("mc300", log, runs, "--samples", 4, "--csv", table)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = row(result.stdout, "vref_v")
    sigma = math.sqrt(0.002 / 3)
    assert float(cells[2]) == pytest.approx(1.23, abs=1e-9)
    assert float(cells[3]) == pytest.approx(sigma, rel=1e-3)            # not /n, not 2x
    assert float(cells[4].rstrip("%")) == pytest.approx(100 * sigma / 1.23, rel=1e-3)
    assert (float(cells[5]), float(cells[6])) == (1.2, 1.26)            # min, then max
    assert float(row(result.stdout, "idd_na")[2]) == pytest.approx(165.0)
    assert "Failed samples: 0 of 4." in result.stdout
    samples = list(csv.DictReader(table.open()))
    assert [sample["sample"] for sample in samples] == ["1", "2", "3", "4"]
    assert [sample["seed"] for sample in samples] == ["1", "2", "3", "4"]
    assert [float(sample["vref_v"]) for sample in samples] == VREF                # columns not swapped
    assert [float(sample["idd_na"]) for sample in samples] == IDD
    assert [float(sample["i0_na"]) for sample in samples] == I0
    assert {sample["status"] for sample in samples} == {"ok"}


def test_mismatch_doubled_sigma_is_seen(tmp_path):
    spread = [1.23 + 2 * (v - 1.23) for v in VREF]
    log, runs = mismatch(tmp_path, vref=spread)
    result = run("mc300", log, runs, "--samples", 4)
    assert float(row(result.stdout, "vref_v")[3]) == pytest.approx(2 * math.sqrt(0.002 / 3), rel=1e-3)


def test_mismatch_failed_sample_is_kept(tmp_path):
    log, runs = mismatch(tmp_path, drop=3)
    table = tmp_path / "mc.csv"
    result = run("mc300", log, runs, "--samples", 4, "--csv", table)
    assert result.returncode == 1
    assert "Failed samples: 1 of 4." in result.stdout and "FAILED" in result.stdout
    assert "sample 3 (seed 3)" in result.stdout
    samples = list(csv.DictReader(table.open()))
    assert len(samples) == 4 and samples[2]["status"].startswith("failed")
    assert float(row(result.stdout, "vref_v")[2]) == pytest.approx((1.20 + 1.22 + 1.26) / 3, abs=1e-4)


def test_mismatch_missing_folder_and_schematic_core_fail(tmp_path):
    log, runs = mismatch(tmp_path)
    assert run("mc300", log, runs, "--samples", 5).returncode == 1      # sample 5 never ran
    log, runs = mismatch(tmp_path / "s", cells=SCHEMATIC_CELLS)
    result = run("mc300", log, runs, "--samples", 4)
    assert result.returncode == 1 and "not the extracted netlist" in result.stdout
    log, runs = mismatch(tmp_path / "b", cells=CELLS.replace("* qr_buf", "* qr_buf, extracted"))
    result = run("mc300", log, runs, "--samples", 4)
    assert result.returncode == 1 and "qr_buf is not the one schematic netlist" in result.stdout


def test_mismatch_garbled_value_fails(tmp_path):
    log, runs = mismatch(tmp_path)
    write(runs / "tt_sample_2" / "run.log", "i0_na = 10\nvref_v = 1.2x\nidd_na = 160\n")
    result = run("mc300", log, runs, "--samples", 4)
    assert result.returncode == 1 and "sample 2" in result.stdout


# noise

NOISE_LINE = ("noise tt: i0_na=10.444, vref_v=1.2512, onoise_10hz_nv=1000, "
              "onoise_1khz_nv=100, onoise_band_uv=20\n")
PARTS = """onoise_total = 4.0000000000e-08
onoise_total_q.xcore.x130.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 3.0000000000e-08
onoise_total_q.xcore.x130.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 2.9000000000e-08
onoise_total_q.xcore.x130.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic = 1.0000000000e-09
onoise_total.m.xcore.x7.msky130_fd_pr__nfet_g5v0d10v5 = 1.0000000000e-08
onoise_total.m.xcore.x7.msky130_fd_pr__nfet_g5v0d10v5.id = 1.0000000000e-08
"""


def noise_runs(tmp_path, line=NOISE_LINE, parts=PARTS, density=None):
    folder = tmp_path / "n" / "spec" / "noise" / "tt"
    write(folder / "cells.spice", CELLS)
    # 1e-12 V^2/Hz at 10 Hz is 1000 nV/sqrt(Hz)
    density = density or [(1.0, 1e-10), (3.16, 1e-11), (10.0, 1e-12), (100.0, 4e-14)]
    write(folder / "noise.txt", "".join(f" {frequency:.10e}  {power:.10e} \n" for frequency, power in density))
    write(folder / "noise_parts.txt", parts)
    return write(tmp_path / "noise.log", line), folder.parent


def test_noise_known_answer(tmp_path):
    result = run("noise", *noise_runs(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert row(result.stdout, "output noise density at 10 Hz")[1] == "1000"
    assert row(result.stdout, "10")[1] == "1000"                             # sqrt, in nV
    assert row(result.stdout, "100")[1] == "200"
    assert not any(line.startswith("| 3.16 ") for line in result.stdout.splitlines())   # decades only
    pnp = row(result.stdout, "pnp_05v5_W3p40L3p40 in xcore")
    assert pnp[1] == "vss vss e1" and float(pnp[4]) == pytest.approx(75.0)
    assert "pnp_05v5 devices together give 75.0 %" in result.stdout
    assert "flicker (1/f) generators of all devices 72.5 %" in result.stdout


def test_noise_negative_generator_fails(tmp_path):
    parts = PARTS.replace(".id = 1.0000000000e-08", ".id = -1.0000000000e-10")
    result = run("noise", *noise_runs(tmp_path, parts=parts))
    assert result.returncode == 1 and "negative or not finite" in result.stdout


def test_noise_without_figures_fails(tmp_path):
    line = "noise tt: i0_na=1.2, vref_v=0.3\n"
    result = run("noise", *noise_runs(tmp_path, line=line))
    assert result.returncode == 1 and "no onoise_10hz_nv" in result.stdout


@pytest.mark.parametrize("line", [
    "noise tt: i0_na=10.4, vref_v=1.25, onoise_10hz_nv=1e3, junk\n",
    "noise tt: i0_na=10.4, vref_v=abc, onoise_10hz_nv=1000, onoise_1khz_nv=1, onoise_band_uv=2\n",
    "something else entirely\n",
], ids=["garbled_line", "not_a_number", "no_result"])
def test_noise_garbled_log_fails(tmp_path, line):
    result = run("noise", *noise_runs(tmp_path, line=line))
    assert result.returncode == 2 and "records: error" in result.stderr


def test_noise_missing_inputs_fail(tmp_path):
    log, runs = noise_runs(tmp_path)
    assert run("noise", tmp_path / "nothing.log", runs).returncode == 2
    (runs / "tt" / "noise.txt").write_text(" 1.0 2.0 3.0 \n 2.0 3.0 4.0 \n")
    assert run("noise", log, runs).returncode == 2
    (runs / "tt" / "noise.txt").unlink()
    assert run("noise", log, runs).returncode == 2


# psrr

PSRR_LINE = ("psrr_sweep tt: i0_na=10.444, vref_v=1.2512, g10=-58.1, g100=-59.7, g1k=-39.8, "
             "g10k=-30.3, psrr_10hz_db=58.1, psrr_100hz_db=59.7, psrr_1khz_db=39.8, "
             "psrr_10khz_db=30.3\n")


def test_psrr_curve_and_figures(tmp_path):
    folder = tmp_path / "p" / "spec" / "psrr_sweep" / "tt"
    write(folder / "cells.spice", CELLS)
    write(folder / "psrr_sweep.txt", " 1.0e-01  5.81e+01 \n 1.0e+02  5.97e+01 \n 1.0e+04  3.03e+01 \n")
    log = write(tmp_path / "p.log", PSRR_LINE)
    curve = tmp_path / "psrr.csv"
    result = run("psrr", log, folder.parent, "--csv", curve)
    assert result.returncode == 0, result.stdout + result.stderr
    assert row(result.stdout, "PSRR at 100 Hz")[1] == "59.7"
    assert "30.3 dB at 1e+04 Hz" in result.stdout
    rows = list(csv.reader(curve.open()))
    assert rows[0] == ["freq_hz", "psrr_db"]
    assert rows[1:] == [["0.1", "58.1"], ["100", "59.7"], ["10000", "30.3"]]   # not swapped


# supply ramps

def ramp_runs(tmp_path, settle, note=None, cells=CELLS):
    lines = []
    for (tramp, vdd), value in settle.items():
        where = f"tt tramp={tramp} vdd={vdd}"
        folder = tmp_path / "r" / "spec" / "ramp" / where.replace("=", "_").replace(" ", "_")
        write(folder / "cells.spice", cells)
        text = f"t_settle_ms = {value}\n"
        if note and (tramp, vdd) == note:
            text += "note: t_settle_ms is the stop time: final not settled\n"
        write(folder / "post.log", text)
        write(folder / "ramp.txt", " 0.0e+00  0.0e+00 \n 2.0e-04  1.9e+00 \n 7.0e-03  1.25e+00 \n")
        lines.append(f"ramp {where}: t_settle_ms={value}\n")
    return write(tmp_path / "r.log", "".join(lines)), tmp_path / "r" / "spec" / "ramp"


SETTLE = {("0.0001", "3.0"): 0.58618, ("0.001", "3.0"): 1.5, ("0.1", "3.0"): 68.0}


def test_ramps_from_start_and_end(tmp_path):
    result = run("ramps", *ramp_runs(tmp_path, SETTLE))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line
             for line in result.stdout.splitlines() if line.startswith("| 3.0")}
    assert "| 0.5862 | 0.4862 | 1.9 at 0.2 ms |" in lines[("3.0", "0.1")]
    assert "| 1.5 | 0.5 |" in lines[("3.0", "1")]
    assert ("| 68 | 0 (within 1 % from 32 ms before the ramp's end, at VBAT = 2.04 V) |"
            in lines[("3.0", "100")])


def test_ramps_unsettled_or_missing_fail(tmp_path):
    result = run("ramps", *ramp_runs(tmp_path, SETTLE, note=("0.1", "3.0")))
    assert result.returncode == 1 and "not settled" in result.stdout
    fewer = {k: v for k, v in SETTLE.items() if k[0] != "0.001"}
    result = run("ramps", *ramp_runs(tmp_path / "b", fewer))
    assert result.returncode == 1 and "no run for 1 ms at 3.0 V" in result.stdout
    result = run("ramps", *ramp_runs(tmp_path / "c", SETTLE, cells=SCHEMATIC_CELLS))
    assert result.returncode == 1 and "not the extracted netlist" in result.stdout


# held-out tc samples

TC = [40.0, 44.0, 48.0]                   # mean 44, sigma (n - 1) 4


def heldout(tmp_path, first=70001, dead=None):
    runs = tmp_path / "tc" / "spec" / "tc"
    for k, tc in enumerate(TC):
        folder = runs / f"tt_sample_{first + k}"
        write(folder / "run.sp", f"* run\n.option seed={first + k} reltol=1e-4\n")
        write(folder / "cells.spice", CELLS)
        if k == dead:
            text = ("i0_min_na = 0.001\ni0_max_na = 12\ninjector_vsg_v = 2.9\n"
                    "note: not the live state at every point: no figure\n")
        else:
            text = (f"i0_min_na = 9\ni0_max_na = 12\ninjector_vsg_v = 1e-06\n"
                    f"vref_27c_v = 1.25\ntc_ppm = {tc}\n")
        write(folder / "run.log", text)
    log = write(tmp_path / "tc.log", "tc tt mismatch: tc_ppm=40..48(sigma 4)\n")
    return log, runs


def test_heldout_known_answer(tmp_path):
    log, runs = heldout(tmp_path)
    result = run("tc_heldout", log, runs, "--samples", 3, "--first", 70001)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = row(result.stdout, "tc_ppm")
    assert [float(x) for x in cells[2:6]] == pytest.approx([44.0, 4.0, 40.0, 48.0])
    assert "seed = 70001 .. 70003" in result.stdout


def test_heldout_dead_sample_is_a_miss(tmp_path):
    log, runs = heldout(tmp_path, dead=1)
    result = run("tc_heldout", log, runs, "--samples", 3, "--first", 70001)
    assert result.returncode == 1
    assert "sample 70002 (seed 70002): no tc_ppm" in result.stdout
    assert "not the live state" in result.stdout


def test_heldout_rows_own_seeds_are_refused(tmp_path):
    log, runs = heldout(tmp_path, first=1)
    result = run("tc_heldout", log, runs, "--samples", 3, "--first", 70001)
    assert result.returncode == 2 and "outside 70001..70003" in result.stderr


# ripple_sweep: figures from the run's echo lines, since signoff's result line is cut short

def ripple_log(skip=None):
    lines = []
    for mvpp in (25, 50, 100):
        for freq in ("100e3", "200e3", "500e3", "1e6"):
            for kind, value in (("shift", mvpp / 100), ("pp", mvpp / 1000)):
                name = f"{kind}_{mvpp}mvpp_{freq}_mv"
                if name != skip:
                    lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def ripple_folder(tmp_path, log, cells=CELLS):
    runs = tmp_path / "spec" / "ripple_sweep"
    write(runs / "tt" / "run.log", log)
    write(runs / "tt" / "cells.spice", cells)
    sim = write(tmp_path / "sim.log", "ripple_sweep tt: i0_na=10.4, shift_25mvpp_100e3_mv=0.25 and 47 more\n")
    return sim, runs


def test_ripple_sweep_tables(tmp_path):
    sim, runs = ripple_folder(tmp_path, ripple_log())
    result = run("ripple_sweep", sim, runs)
    assert result.returncode == 0, result.stdout + result.stderr
    assert row(result.stdout, "100") == ["100", "1", "1", "1", "1"]
    assert row(result.stdout, "25")[1:] == ["0.25"] * 4


@pytest.mark.parametrize("log,cells", [
    (ripple_log(skip="pp_50mvpp_500e3_mv"), CELLS),
    (ripple_log() + "Error: measure shift failed\n", CELLS),
    (ripple_log(), SCHEMATIC_CELLS),
])
def test_ripple_sweep_missing_or_failed(tmp_path, log, cells):
    sim, runs = ripple_folder(tmp_path, log, cells)
    result = run("ripple_sweep", sim, runs)
    assert result.returncode == 1 and "FAILED" in result.stdout
