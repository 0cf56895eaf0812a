"""Running a bench post script on a test case"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"


def post(module, folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        found[name] = float(value)
    return found


def limit(figure, bound):
    rows = tomllib.loads((ROOT / "signoff" / "regfile.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["figure"] == figure)[bound]
