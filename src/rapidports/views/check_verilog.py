"""make check-verilog: Icarus runs the pattern files on the behavioural Verilog, and every sampled
bit, z included, must equal what the transistor benches sampled in the same signoff run."""

import argparse
import hashlib
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from rapidports.measure.pattern import TIMINGS, cycles
from rapidports.measure.wrdata import MeasureError

TESTBENCH = Path(__file__).resolve().parent / "templates" / "tb_pattern.v"
RUNS = {"pattern": ("tests/cases/pattern/corner_words.mem", ["tt", "ss_hot", "ff_cold", "sf", "fs"]),
        "all_words": ("tests/cases/pattern/all_words.mem", ["tt"])}
LINE = re.compile(r"^cycle (\d+) ([01xz]+) ([01xz]+)$")


class CheckError(Exception):
    pass


def parse_cycles(lines, count, where):
    """{cycle: (qa, qb)} from lines 'cycle N QA QB', which must number 1 to count once each."""
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            raise CheckError(f"{where}: can't read the line '{line.strip()}'")
        number = int(match[1])
        if number in found:
            raise CheckError(f"{where}: cycle {number} is listed twice")
        if len(match[2]) != 8 or len(match[3]) != 8:
            raise CheckError(f"{where}: cycle {number} does not hold 8 bits on each bus")
        found[number] = (match[2], match[3])
    if sorted(found) != list(range(1, count + 1)):
        raise CheckError(f"{where}: holds cycles {sorted(found)[:3]}..., where 1 to {count} are expected")
    return found


def read_samples(path, run, corner, pattern):
    """The transistor samples that the pattern post script wrote for one run and corner."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path}: no samples; make test runs signoff first, whose pattern post script writes them")
    lines = path.read_text().splitlines()
    header = dict(line.split(" ", 1) for line in lines[:4] if " " in line)
    if header.get("run") != run or header.get("corner") != corner:
        raise CheckError(f"{path}: holds run {header.get('run')} at {header.get('corner')}, not {run} at {corner}")
    digest = hashlib.sha256(Path(pattern).read_bytes()).hexdigest()
    if header.get("pattern", "").split()[-1:] != [digest]:
        raise CheckError(f"{path}: was sampled from another version of {pattern}")
    return parse_cycles(lines[4:], len(cycles(pattern)), path)


def simulate(model, pattern, run):
    """What Icarus samples on each bus in each cycle of a pattern file."""
    timing, plan = TIMINGS[run], cycles(pattern)
    parameters = {"CYCLES": len(plan), "LEAD": timing.lead, "CLK1": timing.clk1, "GAP": timing.gap,
                  "CLK2": timing.clk2, "HOLD": timing.hold, "SAMPLE": timing.sample, "START": timing.start}
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "tb.vvp"
        command = ["iverilog", "-g2012", "-o", str(binary), f'-DPATTERN="{Path(pattern).resolve()}"',
                   *(f"-Ptb_pattern.{name}={value}" for name, value in parameters.items()), str(model), str(TESTBENCH)]
        try:
            built = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise CheckError("iverilog is not on the path") from None
        if built.returncode:
            raise CheckError(f"iverilog failed on {model}: {(built.stderr or built.stdout).strip()}")
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
        if ran.returncode:
            raise CheckError(f"vvp failed: {(ran.stderr or ran.stdout).strip()}")
    lines = [line for line in ran.stdout.splitlines() if line.startswith("cycle ")]
    return parse_cycles(lines, len(plan), f"Icarus on {pattern}")


def compare(model_samples, transistor_samples, where):
    """Every differing bit, as messages."""
    differences = []
    for number in sorted(transistor_samples):
        for port, model, transistor in zip("AB", model_samples[number], transistor_samples[number]):
            for position, (got, want) in enumerate(zip(model, transistor)):
                if got != want:
                    differences.append(f"{where}, cycle {number}: Q{port}[{7 - position}] is {got} in Verilog "
                                       f"and {want} in the transistor run")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the behavioural Verilog with the transistor pattern runs")
    parser.add_argument("model", type=Path)
    parser.add_argument("samples", type=Path, help="the folder where the pattern post script wrote its samples")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.model.exists():
            raise CheckError(f"no model at {arguments.model}")
        differences, compared = [], 0
        for run, (pattern, corners) in RUNS.items():
            simulated = simulate(arguments.model, pattern, run)
            for corner in corners:
                transistor = read_samples(arguments.samples / f"{run}-{corner}.txt", run, corner, pattern)
                differences += compare(simulated, transistor, f"{run} at {corner}")
                compared += 16 * len(transistor)
    except (CheckError, MeasureError) as error:
        print(f"check-verilog: {error}", file=sys.stderr)
        return 1
    for line in differences:
        print(f"check-verilog: {line}")
    if differences:
        print(f"check-verilog: {len(differences)} of {compared} sampled bits differ", file=sys.stderr)
        return 1
    print(f"check-verilog: all {compared} sampled bits agree, z included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
