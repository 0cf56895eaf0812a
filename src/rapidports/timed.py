"""Run signoff configurations side by side and log their times"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

# A line that the speed reference deck prints when its run is whole
REFERENCE_FIGURE = re.compile(r"^tau_ps\s*=\s*[0-9.eE+-]+\s*$", re.MULTILINE)


def child_cpu(process):
    """Wait for a process and return its exit code and the CPU seconds of it and its children."""
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def reference(deck, log):
    """CPU seconds of one plain ngspice run of the reference deck, which must finish whole."""
    if not Path(deck).is_file():
        sys.exit(f"timed: no reference deck {deck}")
    with log.open("w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT)
        code, cpu = child_cpu(process)
    if code != 0 or not REFERENCE_FIGURE.search(log.read_text()):
        sys.exit(f"timed: the reference deck {deck} did not run to its figures (exit {code}, log {log})")
    return cpu


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m rapidports.timed")
    parser.add_argument("--reference", help="ngspice deck whose CPU time is the speed reference")
    parser.add_argument("--release", action="store_true", help="run signoff with --release")
    parser.add_argument("times_file")
    parser.add_argument("configs", nargs="+")
    return parser.parse_args(argv)


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    times_file, configs = Path(options.times_file), options.configs
    missing = [config for config in configs if not Path(config).exists()]
    if missing:
        sys.exit(f"timed: no configuration {', '.join(missing)}")
    times_file.parent.mkdir(parents=True, exist_ok=True)
    prefix = "release" if options.release else "signoff"

    # Time the reference deck alone, before the runs load the machine
    lines = []
    speed = None
    if options.reference:
        speed = reference(options.reference, Path("build") / "reference.log")
        line = f"reference {options.reference}: cpu {speed:.2f} s"
        print(f"timed: {line}", flush=True)
        lines.append(line)

    # Start every run at once
    runs = {}
    for config in configs:
        log = Path("build") / f"{prefix}-{Path(config).stem}.log"
        handle = log.open("w")
        command = ["signoff", "run", config] + (["--release"] if options.release else [])
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        runs[process.pid] = (config, log, handle, time.monotonic())
        print(f"timed: started {' '.join(command)} (log {log})", flush=True)

    # Reap each run with its own CPU time
    failed, total = [], 0.0
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in runs:
            continue
        config, log, handle, start = runs.pop(pid)
        handle.close()
        wall = time.monotonic() - start
        cpu = usage.ru_utime + usage.ru_stime
        total += cpu
        code = os.waitstatus_to_exitcode(status)
        text = log.read_text()
        verdict = text.strip().splitlines()[-1] if text.strip() else "no output"
        print(text, end="")
        line = f"{config}: wall {wall / 60:.1f} min, cpu {cpu / 60:.1f} min"
        if speed:
            line += f" ({cpu / speed:.0f} references)"
        line += f", exit {code}, {verdict}"
        print(f"timed: {line}", flush=True)
        lines.append(line)
        if code != 0:
            failed.append(config)

    # Sum the runs, also in units of the reference
    line = f"total: cpu {total / 60:.1f} min"
    if speed:
        line += f" ({total / speed:.0f} references of {speed:.2f} s)"
    print(f"timed: {line}", flush=True)
    lines.append(line)
    times_file.write_text("\n".join(lines) + "\n")
    if failed:
        sys.exit(f"timed: signoff failed for {', '.join(failed)}")


if __name__ == "__main__":
    main()
