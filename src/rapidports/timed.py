"""Run signoff configurations side by side and log their times"""

import os
import subprocess
import sys
import time
from pathlib import Path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        sys.exit("usage: python -m rapidports.timed TIMES_FILE CONFIG...")
    times_file, configs = Path(argv[0]), argv[1:]
    missing = [config for config in configs if not Path(config).exists()]
    if missing:
        sys.exit(f"timed: no configuration {', '.join(missing)}")
    times_file.parent.mkdir(parents=True, exist_ok=True)

    # start every run at once
    runs = {}
    for config in configs:
        log = Path("build") / f"signoff-{Path(config).stem}.log"
        handle = log.open("w")
        process = subprocess.Popen(["signoff", "run", config], stdout=handle, stderr=subprocess.STDOUT)
        runs[process.pid] = (config, log, handle, time.monotonic())
        print(f"timed: started signoff run {config} (log {log})", flush=True)

    # reap each run with its own CPU time
    failed, lines = [], []
    while runs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in runs:
            continue
        config, log, handle, start = runs.pop(pid)
        handle.close()
        wall = time.monotonic() - start
        cpu = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        text = log.read_text()
        verdict = text.strip().splitlines()[-1] if text.strip() else "no output"
        print(text, end="")
        line = f"{config}: wall {wall / 60:.1f} min, cpu {cpu / 60:.1f} min, exit {code}, {verdict}"
        print(f"timed: {line}", flush=True)
        lines.append(line)
        if code != 0:
            failed.append(config)
    times_file.write_text("\n".join(lines) + "\n")
    if failed:
        sys.exit(f"timed: signoff failed for {', '.join(failed)}")


if __name__ == "__main__":
    main()
