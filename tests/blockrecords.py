# ==========================================================================
# blockrecords.py    wrdata records for the block bench tests
# ==========================================================================
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# written fresh by every test session, never committed
CASES = pathlib.Path(tempfile.mkdtemp(prefix="stillo_records_"))


def write(name, scale, columns):
    """Writes a record as wrdata does with wr_singlescale and wr_vecnames."""
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    names = list(columns)
    data = np.column_stack([scale[1]] + [columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join([scale[0]] + names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def garble(name, source):
    """A copy of a record with one value replaced by text."""
    lines = pathlib.Path(source).read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = "nan?"
    lines[len(lines) // 2] = " ".join(fields)
    path = CASES / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(script, *arguments):
    """Runs a measurement script and returns its figures and exit code."""
    result = subprocess.run([sys.executable, str(ROOT / "measure" / script), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures, result.returncode
