import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from acm.spice import read_table
from model import fit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
VA = ROOT / "model" / "qr_model.va"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
TIMEOUT = 900
CLOAD = 20e-12

# qr_scm: M2 of every stage is four W2 L8 units in parallel, M1 N_k units in series
UNIT_S = 2.0 / 8.0
STAGE_N = (3, 4, 6, 11)
S2 = 4 * UNIT_S
S1 = tuple(UNIT_S / n for n in STAGE_N)

TEMPS = np.arange(0.0, 70.0 + 1e-9, 5.0)
WHOLE_TEMPS = np.arange(0.0, 70.0 + 1e-9, 2.5)
VBATS = np.arange(2.5, 3.6 + 1e-9, 0.1)
LOW_VBATS = np.arange(2.5, 1.7 - 1e-9, -0.02)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise RuntimeError(f"{name} is not set: the model bench runs under signoff")
    return v


def prepare(work, name):
    """Copy a deck into the run folder, its includes of bench files made absolute."""
    text = (DECKS / f"{name}.sp").read_text()

    def absolute(match):
        target = (DECKS / match.group(2)).resolve()
        return f"{match.group(1)}{target}" if target.is_file() else match.group(0)

    text = re.sub(r"^(\s*\.include\s+)(\S+)", absolute, text, flags=re.M)
    (work / f"{name}.sp").write_text(text)


def start(work, name):
    prepare(work, name)
    log = open(work / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish(work, name, job, outputs):
    proc, log = job
    try:
        rc = proc.wait(timeout=TIMEOUT)
    finally:
        if proc.poll() is None:
            proc.kill()
        log.close()
    text = (work / f"{name}.log").read_text()
    if rc != 0 or re.search(r"^\s*error", text, flags=re.M | re.I):
        raise RuntimeError(f"{name}.sp failed (exit {rc}):\n{text[-2000:]}")
    return {name: (work / name).read_text() if (work / name).is_file() else None for name in outputs}


def run(work, name, outputs):
    return finish(work, name, start(work, name), outputs)


def live(i0, vsg):
    """Points of the whole reference in its live state: I0 in 5..20 nA, the injectors' gate
    within 0.5 V of vbat (as the DC benches judge it)."""
    return (i0 > 5e-9) & (i0 < 20e-9) & (vsg < 0.5)


def table(files, name, ncols, scale):
    text = files.get(name)
    if text is None:
        raise RuntimeError(f"no {name}: its simulation wrote nothing")
    data = read_table(text, ncols, len(scale))
    if not np.allclose(data[:, 0], scale, atol=1e-6):
        raise RuntimeError(f"{name}: sweep points differ from those expected")
    return data


def law_inc(law, legs):
    names = ("i1_0", "i2_0", "i3_0", "i4_0", "iq_0", "ib_0")
    return (f".param t0={fit.T0} law_m={law['m']:.8g} law_m2={law['m2']:.8g}\n"
            ".func law(t) {exp(law_m*ln((t + 273.15)/t0) + law_m2*pow(ln((t + 273.15)/t0), 2))}\n"
            + ".param " + " ".join(f"{name}={current:.8g}" for name, current in zip(names, legs)) + "\n")


def model_card(params):
    body = "\n".join(f"+ {k}={v:.10g}" for k, v in params.items())
    return f".model qr_fit qr_model\n{body}\n"


def box_tc_ppm(v):
    return (np.max(v) - np.min(v)) / (np.mean(v) * 70.0) * 1e6


def main():
    work = Path(env("SIGNOFF_DIR"))
    vnom = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    for src, dst in ((env("SIGNOFF_HEADER"), "header.spice"), (env("SIGNOFF_NETLIST"), "cells.spice")):
        if Path(src).resolve() != (work / dst).resolve():
            shutil.copyfile(src, work / dst)
    (work / ".spiceinit").write_text(SPICEINIT)

    # the whole reference runs beside the blocks
    whole_job = start(work, "whole")

    # generator and mirror
    files = run(work, "igen", ["igen_temp.txt", "igen_vbat.txt", "igen_low.txt"])
    gen_t = table(files, "igen_temp.txt", 9, TEMPS)
    gen_v = table(files, "igen_vbat.txt", 9, VBATS)
    gen_low = table(files, "igen_low.txt", 9, LOW_VBATS)
    # a starved loop (pA) or one held up by its injectors (hundreds of nA) is no fit source
    for name, gen in (("temperature", gen_t), ("supply", gen_v)):
        if not (np.all(gen[:, 8] < 0.5) and np.all((gen[:, 6] > 0.1e-9) & (gen[:, 6] < 100e-9))):
            raise RuntimeError(f"the generator is not running on its own at every {name} point: "
                               "injectors on, or I0 outside 0.1..100 nA")
    law = fit.fit_law(TEMPS, gen_t[:, 1:7])
    legs = law["i0"]
    law_kv, _ = fit.fit_line(VBATS, gen_v[:, 1:5].sum(axis=1) / gen_v[:, 1:5].sum(axis=1).mean())
    von = fit.turn_on(LOW_VBATS, gen_low[:, 1:5].sum(axis=1))
    (work / "law.inc").write_text(law_inc(law, legs))

    # pnp, stack and buffer on that law
    jobs = {n: start(work, n) for n in ("pnp", "stack", "buffer")}
    pnp = table(finish(work, "pnp", jobs["pnp"], ["pnp_temp.txt"]), "pnp_temp.txt", 2, TEMPS)
    stack = table(finish(work, "stack", jobs["stack"], ["stack_temp.txt"]), "stack_temp.txt", 5, TEMPS)
    files = finish(work, "buffer", jobs["buffer"], ["buffer_temp.txt", "buffer_vbat.txt", "buffer_ac.txt"])
    buf_t = table(files, "buffer_temp.txt", 3, TEMPS)
    buf_v = table(files, "buffer_vbat.txt", 2, VBATS)
    ac = read_table(files["buffer_ac.txt"] or "", 2)

    temp_k = TEMPS + 273.15
    relative = fit.law(temp_k, law["m"], law["m2"])
    ie = legs[:5].sum() * relative
    pnp_fit = fit.fit_pnp(TEMPS, pnp[:, 1], ie)
    stack_fit = fit.fit_stack(TEMPS, stack[:, 1:5], np.outer(relative, legs[:4]), S1, S2)
    offset = fit.fit_offset(TEMPS, buf_t[:, 1])
    vos_kv, _ = fit.fit_line(VBATS, buf_v[:, 1])
    tail = -buf_t[:, 2]
    supply = fit.fit_power(TEMPS, -gen_t[:, 7] + tail)
    idd_kv, _ = fit.fit_line(VBATS, -gen_v[:, 7] / np.mean(-gen_v[:, 7]))

    params = {"t0": fit.T0, "vnom": vnom,
              "i1_0": legs[0], "i2_0": legs[1], "i3_0": legs[2], "i4_0": legs[3], "iq_0": legs[4],
              "law_m": law["m"], "law_m2": law["m2"], "law_kv": law_kv,
              "is0": pnp_fit["is0"], "xti": pnp_fit["xti"], "eg": pnp_fit["eg"],
              "s1_1": S1[0], "s1_2": S1[1], "s1_3": S1[2], "s1_4": S1[3], "s2": S2,
              "ns0": stack_fit["ns0"], "ns1": stack_fit["ns1"], "isq0": stack_fit["isq0"],
              "xisq": stack_fit["xisq"],
              "vos0": offset["vos0"], "vos1": offset["vos1"], "vos2": offset["vos2"], "vos_kv": vos_kv,
              "rout": fit.output_resistance(ac[:, 0], ac[:, 1], CLOAD),
              "tail_0": float(np.mean(tail / relative)),
              "idd_0": supply["y0"], "idd_m": supply["m"], "idd_kv": idd_kv * np.mean(-gen_v[:, 7]) / supply["y0"],
              "von": von}
    (work / "model_card.inc").write_text(model_card(params))

    # the compiled model
    compiled = subprocess.run(["openvaf", str(VA), "-o", str(work / "qr_model.osdi")], capture_output=True,
                              text=True, timeout=TIMEOUT)
    if compiled.returncode != 0 or not (work / "qr_model.osdi").is_file():
        raise RuntimeError(f"openvaf failed (exit {compiled.returncode}):\n{compiled.stdout[-1500:]}\n"
                           f"{compiled.stderr[-1500:]}")
    files = run(work, "model", ["model_temp.txt", "model_vbat.txt"])
    mod_t = table(files, "model_temp.txt", 3, WHOLE_TEMPS)
    mod_v = table(files, "model_vbat.txt", 2, VBATS)

    whole = table(finish(work, "whole", whole_job, ["whole_temp.txt"]), "whole_temp.txt", 5, WHOLE_TEMPS)
    if not (np.all(live(whole[:, 3], whole[:, 4])) and np.all((whole[:, 1] > 1.12) & (whole[:, 1] < 1.28))):
        raise RuntimeError("the whole reference is not in its live state at every point: generator outside "
                           "5..20 nA, injectors on, or vref out of 1.12..1.28 V")

    error = np.abs(mod_t[:, 1] - whole[:, 1])
    print(f"note: fit residuals: law {law['max_rel'] * 100:.3f} %, pnp {pnp_fit['max_v'] * 1e3:.3f} mV, "
          f"stages {stack_fit['max_v'] * 1e3:.3f} mV, offset {offset['max_v'] * 1e3:.3f} mV, "
          f"supply {supply['max_rel'] * 100:.2f} %")
    print(f"note: model against the whole at {WHOLE_TEMPS[np.argmax(error)]:g} C, largest")
    print(f"model_err_mv = {error.max() * 1e3:.4f}")
    print(f"model_vref_v = {np.interp(temp, WHOLE_TEMPS, mod_t[:, 1]):.5f}")
    print(f"model_tc_ppm = {box_tc_ppm(mod_t[:, 1]):.3f}")
    print(f"model_line_pct_per_v = {fit.fit_line(VBATS, mod_v[:, 1])[0] / np.mean(mod_v[:, 1]) * 100:.4f}")
    print(f"model_idd_na = {-np.interp(temp, WHOLE_TEMPS, mod_t[:, 2]) * 1e9:.3f}")
    print(f"whole_tc_ppm = {box_tc_ppm(whole[:, 1]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
