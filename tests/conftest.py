# ==========================================================================
# conftest.py    Record writing and script runs for measure tests
# ==========================================================================
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAD_RECORDS = [CASES / "empty_record.txt", CASES / "aborted_run.txt", CASES / "no_such_record.txt"]


def write_record(path, columns, scale="time"):
    """wrdata layout with wr_singlescale and wr_vecnames."""
    names = [scale] + [name for name in columns if name != scale]
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in data:
            handle.write(" " + "  ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run_script(script, arguments, vdd=1.2, vref=0.9):
    env = dict(os.environ, SIGNOFF_VDD=str(vdd), SIGNOFF_VREF=str(vref))
    result = subprocess.run([sys.executable, str(ROOT / "measure" / script), *map(str, arguments)],
                            capture_output=True, text=True, env=env, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr
