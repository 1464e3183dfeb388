# ==========================================================================
# adc.py    Converter record reading and code fits
# ==========================================================================
"""Reads the wrdata records of the converter benches and turns them into
conversions: the input at the sampling edge, the code, and the path taken."""

import argparse
import math
import os
import sys

import numpy as np

PERIOD_NS = 62.5
CODE_BITS = ["v(d9)", "v(d8)", "v(d7)", "v(d6)", "v(d5)",
             "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]

# cycles from the sampling edge (cycle 3) to the code (cycles 13, 10, 15)
PATH_CYCLES = {"full": 10, "delta": 7, "fallback": 12}


class RecordError(Exception):
    pass


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def read_record(path, names, scale="time"):
    """wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        text = handle.read()
    # wrdata ends every row with a newline; a cut inside the last field still parses
    if text and not text.endswith("\n"):
        raise RecordError(f"{path}: last row cut short")
    lines = text.splitlines()
    header = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not header or header[0] != scale:
        raise RecordError(f"{path}: no wrdata header")
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: missing {' '.join(missing)}")
    if len(rows) < 10:
        raise RecordError(f"{path}: only {len(rows)} rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: bad values or {scale} running back")
    return {name: data[:, header.index(name)] for name in [scale] + names}


def crossings(time, value, level, rising):
    """Times where value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(record, name, at, scale="time"):
    """Linear interpolation, which must fall inside the record."""
    axis = record[scale]
    if not axis[0] <= at <= axis[-1]:
        raise RecordError(f"{name} at {at:.6g} is outside the record")
    return float(np.interp(at, axis, record[name]))


def average(record, name, start, stop):
    """Mean over a time window, trapezoidal like the meas avg of ngspice."""
    time = record["time"]
    if not (time[0] <= start < stop <= time[-1]):
        raise RecordError(f"window {start:.6g} to {stop:.6g} s is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, record[name])
    area = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def supply_value():
    return environment_value("SIGNOFF_VDD")


# --------------------------------------------------------------------------
# Conversions
# --------------------------------------------------------------------------

def conversions(record, period_ns=PERIOD_NS):
    """One entry for each valid pulse, tied to the sampling edge before it.

    A sampling edge with no valid pulse after it is an abandoned conversion
    and is returned in the second list. With v(en) in the record, an edge
    while en is low is no sampling edge."""
    time = record["time"]
    high = max(np.max(record["v(xadc.sample)"]), np.max(record["v(valid)"]))
    if high < 0.5:
        raise RecordError("logic never went high")
    level = high / 2
    samples = crossings(time, record["v(xadc.sample)"], level, rising=False)
    # en falling also opens the switch; such an edge samples nothing
    if "v(en)" in record:
        samples = samples[np.interp(samples, time, record["v(en)"]) > level]
    valids = crossings(time, record["v(valid)"], level, rising=True)
    period = period_ns * 1e-9
    found, used = [], set()
    for edge in valids:
        before = samples[samples < edge]
        if len(before) == 0:
            raise RecordError(f"valid at {edge * 1e9:.1f} ns before any sample")
        sample_time = before[-1]
        at = edge + period / 3
        if at > time[-1]:
            raise RecordError(f"record ends inside the valid pulse at {edge * 1e9:.1f} ns")
        code = 0
        for name in CODE_BITS:
            code = 2 * code + int(np.interp(at, time, record[name]) > level)
        cycles = (edge - sample_time) / period
        path = min(PATH_CYCLES, key=lambda name: abs(PATH_CYCLES[name] - cycles))
        if abs(PATH_CYCLES[path] - cycles) > 0.5:
            raise RecordError(f"valid {cycles:.2f} cycles after its sample")
        flagged = bool(np.interp(at, time, record["v(delta)"]) > level)
        if flagged != (path == "delta"):
            raise RecordError(f"code at {edge * 1e9:.1f} ns came on the {path} path "
                              f"with the delta flag {'high' if flagged else 'low'}")
        found.append({"sample_s": float(sample_time),
                      "vin": float(np.interp(sample_time, time, record["v(vin)"])),
                      "code": code, "path": path, "valid_s": float(edge)})
        used.add(float(sample_time))
    # a conversion still running when the record ends is not abandoned
    cut = time[-1] - 13 * period
    abandoned = [float(t) for t in samples if float(t) not in used and t < cut]
    return found, abandoned


def complete_conversions(path, names):
    """Conversions of a record in which none was abandoned."""
    found, abandoned = conversions(read_record(path, names))
    if abandoned:
        raise RecordError(f"{len(abandoned)} abandoned conversions")
    return found


def print_conversions(found):
    for index, conversion in enumerate(found):
        print(f"conversion {index}: input {conversion['vin']:.5f} V, code {conversion['code']}, "
              f"path {conversion['path']}")


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def ideal_code(vin, vref):
    return int(min(1023, max(0, math.floor(vin / vref * 1024))))


def fit_errors(vins, codes, vref):
    """Code error in LSB to an ideal quantiser after best-fit gain and offset.

    The ideal transfer puts the centre of code k at (k + 0.5) LSB."""
    x = np.asarray(vins, dtype=float) / vref * 1024 - 0.5
    y = np.asarray(codes, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise RecordError("a fit needs two distinct inputs")
    gain, offset = np.polyfit(x, y, 1)
    return y - (gain * x + offset)


def expected_path(previous_code, vin, vref, full_only=False):
    """Path that the step calls for, from the kept MSBs of the last code.

    The window tests are guarded by one LSB, so codes 32M and 32M + 31 of
    the kept range fall back as well."""
    if full_only or previous_code is None:
        return "full"
    low = 32 * (previous_code >> 5)
    if low + 1 <= ideal_code(vin, vref) <= low + 30:
        return "delta"
    return "fallback"


def report(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def record_path(default):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, default)


def vref_value():
    return environment_value("SIGNOFF_VREF")


def environment_value(name):
    text = os.environ.get(name)
    if text is None:
        fail(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        fail(f"{name} is not a number: {text!r}")


def post(record_name, names, figures, parameter):
    """Reports every figure that figures(record, parameter) makes of the
    bench record, given by --record or found in SIGNOFF_DIR."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    try:
        record = read_record(args.record or record_path(record_name), names)
        found = figures(record, parameter)
    except RecordError as error:
        fail(str(error))
    for name, value in found.items():
        report(name, value)