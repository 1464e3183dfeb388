# ==========================================================================
# records.py    Synthetic converter records for the measure tests
# ==========================================================================
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASURE = ROOT / "measure"

PERIOD = 62.5e-9
EDGE = 1e-9
HIGH = 1.2
VREF = 0.9
LSB = VREF / 1024
OUT_CYCLE = {"full": 13, "delta": 10, "fallback": 15}
BITS = ["v(d9)", "v(d8)", "v(d7)", "v(d6)", "v(d5)",
        "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]

COLUMNS = ["v(vin)", "v(xadc.sample)", "v(xadc.top)", "v(valid)", "v(delta)", "v(en)", "i(vdda)"] + BITS


def centre(code):
    return (code + 0.5) * LSB


def residuals(codes, errors):
    """Code errors left after a least-squares line over the code centres."""
    basis = np.column_stack([np.asarray(codes, dtype=float), np.ones(len(codes))])
    errors = np.asarray(errors, dtype=float)
    return errors - basis @ np.linalg.lstsq(basis, errors, rcond=None)[0]


# --------------------------------------------------------------------------
# Conversions
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Conversion:
    code: int
    path: str = "full"
    vin: float = None
    start: float = None
    out_cycle: float = None
    flag: bool = None
    valid: bool = True
    step_cycle: float = -8.0
    current: float = 0.0
    pulse: float = 0.0
    top_low: float = 0.30
    top_high: float = 0.60

    def __post_init__(self):
        if self.vin is None:
            self.vin = centre(self.code)
        if self.out_cycle is None:
            self.out_cycle = OUT_CYCLE[self.path]
        if self.flag is None:
            self.flag = self.path == "delta"


class Wave:
    """Piecewise-linear signal built from held levels and 1 ns edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, when, level):
        last = self.points[-1]
        if when < last[0]:
            raise ValueError("steps must be in time order")
        self.points += [(when, last[1]), (when + EDGE, level)]

    def times(self):
        return [t for t, _ in self.points]

    def sample(self, grid):
        t, v = zip(*self.points)
        return np.interp(grid, t, v)


def place(conversions, first=4 * PERIOD):
    """Fill in start times, back to back unless a start is given."""
    start = first
    for conversion in conversions:
        if conversion.start is None:
            conversion.start = start
        start = conversion.start + 16 * PERIOD
    return conversions


def build(conversions, first=4 * PERIOD, in_flight=False, tail=2 * PERIOD,
          early=(0.0, 0.45)):
    """Record of a run: column name to array, 'time' included."""
    place(conversions, first)
    first_start = conversions[0].start
    sample, valid, flag = Wave(HIGH), Wave(0.0), Wave(0.0)
    vin = Wave(conversions[0].vin)

    # top plate levels before the first sample, outside every figure
    top = Wave(early[0])
    top.step(first_start / 4, early[1])
    top.step(first_start / 2, 0.45)
    current = Wave(-conversions[0].current)
    bits = [Wave(0.0) for _ in BITS]

    for index, conversion in enumerate(conversions):
        t0 = conversion.start
        if index > 0:
            vin.step(t0 + conversion.step_cycle * PERIOD, conversion.vin)

        # sampling edge and supply current
        sample.step(t0 + 3 * PERIOD, 0.0)
        current.step(t0 + 3 * PERIOD - EDGE, -conversion.current)
        current.step(t0 + 4 * PERIOD, -(conversion.current + conversion.pulse))
        current.step(t0 + 5 * PERIOD, -conversion.current)

        # top plate swing
        top.step(t0 + 4 * PERIOD, conversion.top_low)
        top.step(t0 + 6 * PERIOD, conversion.top_high)
        top.step(t0 + 8 * PERIOD, 0.45)

        # code out
        if conversion.valid:
            out = t0 + conversion.out_cycle * PERIOD
            valid.step(out, HIGH)
            valid.step(out + PERIOD, 0.0)
            flag.step(out, HIGH if conversion.flag else 0.0)
            for bit, wave in enumerate(bits):
                wave.step(out, HIGH * ((conversion.code >> (9 - bit)) & 1))
        sample.step(t0 + 16 * PERIOD, HIGH)

    last = conversions[-1]
    end = last.start + 16 * PERIOD + tail
    if in_flight:
        after = last.start + 16 * PERIOD
        sample.step(after + 3 * PERIOD, 0.0)
        end = after + 8 * PERIOD

    waves = {"v(vin)": vin, "v(xadc.sample)": sample, "v(xadc.top)": top,
             "v(valid)": valid, "v(delta)": flag, "v(en)": Wave(HIGH), "i(vdda)": current}
    waves.update(zip(BITS, bits))
    breaks = {t for wave in waves.values() for t in wave.times()}
    grid = np.union1d(np.arange(0.0, end, PERIOD / 4), [t for t in breaks if t <= end])
    grid = np.union1d(grid, [end])
    record = {"time": grid}
    record.update({name: wave.sample(grid) for name, wave in waves.items()})
    return record


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def text(record, names=COLUMNS):
    """wrdata layout with wr_singlescale and wr_vecnames."""
    columns = ["time"] + list(names)
    lines = [" " + "".join(f"{name:<16}" for name in columns).rstrip() + " \n"]
    data = np.column_stack([record[name] for name in columns])
    for row in data:
        lines.append("".join(f"{value: .8e} " for value in row) + "\n")
    return "".join(lines)


def write(path, record, names=COLUMNS):
    path.write_text(text(record, names))
    return path


def damage(good, kind):
    """A good record text made bad in one way."""
    lines = good.splitlines(keepends=True)
    middle = len(lines) // 2
    if kind == "garbled":
        fields = lines[middle].split()
        fields[2] = fields[2].replace("e", "O", 1)
        lines[middle] = " ".join(fields) + "\n"
        return "".join(lines)
    if kind == "truncated":
        # cut inside the last field of a row, so the field count still holds
        return "".join(lines[:middle]) + lines[middle].rstrip()[:-6]
    raise ValueError(kind)


# --------------------------------------------------------------------------
# Scripts
# --------------------------------------------------------------------------

@dataclasses.dataclass
class Case:
    """One run of a post script: its record, arguments and environment."""
    conversions: list
    arguments: tuple = ()
    options: dict = dataclasses.field(default_factory=dict)
    names: list = dataclasses.field(default_factory=lambda: list(COLUMNS))
    bad: str = None
    drop: str = None
    option: bool = False
    vref: str = "0.9"
    vdd: str = "1.2"


def start(script, record_name, case, folder):
    folder.mkdir(parents=True, exist_ok=True)
    names = [name for name in case.names if name != case.drop]
    good = text(build(case.conversions, **case.options), names)
    path = folder / record_name
    if case.bad in ("garbled", "truncated"):
        path.write_text(damage(good, case.bad))
    elif case.bad != "missing":
        path.write_text(good)
    arguments = [str(argument) for argument in case.arguments]
    signoff_dir = folder
    if case.option:
        signoff_dir = folder / "elsewhere"
        arguments += ["--record", str(path)]

    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir), OPENBLAS_NUM_THREADS="1")
    for name, value in (("SIGNOFF_VREF", case.vref), ("SIGNOFF_VDD", case.vdd)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    return subprocess.Popen([sys.executable, str(MEASURE / script), *arguments], cwd=ROOT,
                            env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def run_cases(script, record_name, cases, folder):
    """Run a post script on every case at once, as the bench does, from the project root."""
    started = {name: start(script, record_name, case, folder / name)
               for name, case in cases.items()}
    results = {}
    for name, process in started.items():
        stdout, stderr = process.communicate(timeout=60)
        results[name] = subprocess.CompletedProcess(process.args, process.returncode,
                                                    stdout, stderr)
    return results


def bad_cases(conversions, drop, **fields):
    return {kind: Case(conversions, bad=kind, drop=drop if kind == "column" else None, **fields)
            for kind in ("missing", "garbled", "column", "truncated")}


def figures(result):
    """Printed 'name = number' figures; the run must have succeeded."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            found[name] = float(value)
    return found


def failed(result):
    """True when the script refused the record and printed no figure."""
    return (result.returncode != 0 and "error:" in result.stderr
            and " = " not in result.stdout)
