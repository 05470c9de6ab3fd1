#!/usr/bin/env python3
import datetime
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def checkout():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--short", "--untracked-files=all", "--", ".",
                              ":!doc/runs", ":!doc/plots"], cwd=ROOT, capture_output=True,
                             text=True).stdout.split("\n")
    changed = " ".join(line.strip() for line in changed if line.strip())
    return head + (f"; sources changed since: {changed}" if changed else "")


def main(argv):
    if len(argv) < 3:
        print("usage: record.py NAME 'SIGNOFF SIM ARGUMENTS' SUMMARY...", file=sys.stderr)
        return 2
    name, sim, summary = argv[0], shlex.split(argv[1]), argv[2:]
    out = ROOT / "build" / "records" / name
    log = out.with_suffix(".log")
    text = ROOT / "doc" / "runs" / f"{name}.txt"
    shutil.rmtree(out, ignore_errors=True)
    log.unlink(missing_ok=True)
    out.parent.mkdir(parents=True, exist_ok=True)

    command = ["signoff", "sim", *sim, "--out", str(out.relative_to(ROOT))]
    lines = [f"Command: {shlex.join(command)}  (make run-{name})",
             f"Date: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M:%S} UTC",
             f"Checkout: {checkout()}", ""]
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as e:
            status = f"not run ({e})"
    lines += [f"Exit status of the command: {status}, after {time.monotonic() - start:.0f} s.", ""]

    # The summary runs whatever the status of signoff sim, because a failed run is recorded too.
    # It reads the output from build/records/NAME.log, and its status is the record's.
    try:
        result = subprocess.run(summary, cwd=ROOT, capture_output=True, text=True)
        lines += [result.stdout.rstrip(), result.stderr.rstrip()]
        summary_status = result.returncode
    except OSError as e:
        lines.append(f"summary not run: {e}")
        summary_status = 2
    lines += ["", f"Exit status of the summary ({shlex.join(summary)}): {summary_status}"]
    text.write_text("\n".join(line for line in lines if line is not None) + "\n")
    print(text.read_text(), end="")
    return summary_status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
