#!/usr/bin/env python3
# ==========================================================================
# plots.py    Datasheet figures and characteristics from a sign-off run
# ==========================================================================
import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import adc  # noqa: E402
import convert  # noqa: E402
import delta  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402
import startup  # noqa: E402

CONFIGS = {"stillo": "signoff/stillo.toml", "comparator": "signoff/comparator.toml",
           "sample_switch": "signoff/sample_switch.toml", "bias": "signoff/bias.toml"}

# drawn blocks, each with its own configuration and section of the table
DRAWN = [("comparator", "4.2 Comparator core"), ("sample_switch", "4.3 Sampling switch"),
         ("bias", "4.4 Bias generator")]
FIGURES = "doc/figures"
TABLE = "doc/characteristics.rst"

PERIOD_S = adc.PERIOD_NS * 1e-9
SAMPLE_RATE = 1 / (16 * PERIOD_S)
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
COLOURS = ["#1f77b4", "#2ca02c", "#d62728", "#9467bd", "#8c564b"]

# benches that run a command rather than a deck
COMMAND_SOURCES = {"model": "model", "dacmodel": "model", "rtl": "controller RTL",
                   "flow": "routed controller"}

# the last commits searched for the sources of a run
COMMIT_SEARCH = 400


class PlotError(Exception):
    pass


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

def read_toml(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corners, rows and benches of a configuration with its include."""
    config = read_toml(os.path.join(root, path))
    parts = [config]
    if "include" in config:
        parts.insert(0, read_toml(os.path.join(root, config["include"])))
    corners, rows, benches, cells = [], [], {}, {}
    for part in parts:
        corners += part.get("corner", [])
        rows += part.get("spec", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            cells[cell["name"]] = cell
    if not corners:
        raise PlotError(f"{path}: no corners")
    for row in rows:
        if "name" not in row:
            raise PlotError(f"{path}: a [[spec]] row has no name")
    library = {}
    for part in parts:
        library.update(part.get("library", {}))
    return {"corners": corners, "rows": rows, "benches": benches, "cells": cells,
            "library": library}


def typical_corner(config):
    names = [corner["name"] for corner in config["corners"] if corner.get("process") == "tt"]
    if len(names) != 1:
        raise PlotError(f"{len(names)} typical corners, 1 expected")
    return names[0]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    if high is not None:
        return f"at most {number(high)}"
    return "none"


# --------------------------------------------------------------------------
# Run records
# --------------------------------------------------------------------------

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such report")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    for key in ("version", "name", "verdict", "inputs", "checks"):
        if key not in report:
            raise PlotError(f"{path}: no {key}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        raise PlotError(f"{path}: no spec check")
    return report


def read_values(folder):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such table")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path}: not a values table")
    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise PlotError(f"{path}, line {line_number}: {len(line)} fields, 5 expected")
        try:
            value = float(line[2])
        except ValueError:
            raise PlotError(f"{path}, line {line_number}: value {line[2]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}, line {line_number}: value {line[2]!r}")
        values.append({"row": line[0], "where": line[1], "value": value, "unit": line[3],
                       "netlist": line[4]})
    return values


def read_figures(path, names):
    """name = number lines of a post log; other lines are the script's own."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for line in handle:
            name, equals, text = line.partition(" = ")
            name = name.strip()
            if not equals or name not in names:
                continue
            if name in found:
                raise PlotError(f"{path}: {name} printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise PlotError(f"{path}: {name} = {text.strip()!r}") from None
            if not math.isfinite(found[name]):
                raise PlotError(f"{path}: {name} = {text.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {' '.join(missing)}")
    return found


def bench_cells(path):
    """Cells of a run's cells.spice, each True when extracted."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such netlist")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    cells = {}
    for previous, line in zip(lines, lines[1:]):
        match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
        if not match:
            continue
        name = match.group(1)
        if previous == f"* {name}":
            cells[name] = False
        elif previous == f"* {name}, extracted by Magic":
            cells[name] = True
    if not cells:
        raise PlotError(f"{path}: no cell found")
    return cells


def deck_cells(path):
    """Subcircuits that a run's deck defines itself, which are schematics."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such deck")
    with open(path) as handle:
        text = handle.read()
    return {name: False for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def run_cells(folder, bench):
    """Cells of every run of a bench, which must all agree."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise PlotError(f"{base}: no runs of bench {bench}")
    found = None
    for run in sorted(os.listdir(base)):
        if not os.path.isdir(os.path.join(base, run)):
            continue
        cells = bench_cells(os.path.join(base, run, "cells.spice"))
        for name, extracted in deck_cells(os.path.join(base, run, "run.sp")).items():
            if name in cells:
                raise PlotError(f"{base}/{run}: {name} is both in cells.spice and in the deck")
            cells[name] = extracted
        if found is not None and cells != found:
            raise PlotError(f"{base}/{run}: other cells than the bench's other runs")
        found = cells
    if found is None:
        raise PlotError(f"{base}: no runs of bench {bench}")
    return found


def source_text(cells, order):
    """Extracted, schematic or both, in the order of the library."""
    ranked = sorted(cells, key=lambda name: (order.index(name) if name in order else len(order), name))
    extracted = [name for name in ranked if cells[name]]
    drawn = [name for name in ranked if not cells[name]]
    if extracted and drawn:
        return "extracted and schematic"
    return "extracted" if extracted else "schematic"


def netlist_summary(cells, order):
    ranked = sorted(cells, key=lambda name: (order.index(name) if name in order else len(order), name))
    extracted = ", ".join(name for name in ranked if cells[name]) or "none"
    drawn = ", ".join(name for name in ranked if not cells[name]) or "none"
    return extracted, drawn


def read_model_records(path, corner):
    """The model bench's record at one corner, checked against itself."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such record")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise PlotError(f"{path}: not a model record")
    for key in ("corner", "nominal", "transistor_ramp", "model_ramp", "worst_seed", "seeds"):
        if key not in record:
            raise PlotError(f"{path}: no {key}")
    if record["corner"] != corner:
        raise PlotError(f"{path}: record of corner {record['corner']}, {corner} expected")
    for key in ("transistor_ramp", "model_ramp"):
        codes(record[key], model.RAMP_CONVERSIONS, f"{path}: {key}")
    seeds = record["seeds"]
    if not isinstance(seeds, list) or not seeds:
        raise PlotError(f"{path}: no seeds")
    for seed in seeds:
        if not isinstance(seed, dict):
            raise PlotError(f"{path}: a seed is not a record")
        for key in ("seed", "sndr_db", "sndr_nyquist_db", "sine", "dnl", "inl",
                    "dnl_max_lsb", "inl_max_lsb"):
            if key not in seed:
                raise PlotError(f"{path}: a seed has no {key}")
        where = f"{path}: seed {seed['seed']}"
        for key in ("sndr_db", "sndr_nyquist_db", "dnl_max_lsb", "inl_max_lsb"):
            if isinstance(seed[key], bool) or not isinstance(seed[key], (int, float)) \
                    or not math.isfinite(seed[key]):
                raise PlotError(f"{where}: {key} is {seed[key]!r}")
        codes(seed["sine"], model.POINTS, f"{where} sine")
        dnl = finite(seed["dnl"], 1022, f"{where} dnl")
        inl = finite(seed["inl"], 1023, f"{where} inl")
        measured = spectrum.sndr_db(seed["sine"], model.SINE_BIN)
        if abs(measured - seed["sndr_db"]) > 0.01:
            raise PlotError(f"{where}: sndr_db {seed['sndr_db']:.2f} but its sine gives {measured:.2f} dB")
        if abs(np.max(np.abs(dnl)) - seed["dnl_max_lsb"]) > 1e-6 or \
                abs(np.max(np.abs(inl)) - seed["inl_max_lsb"]) > 1e-6:
            raise PlotError(f"{where}: dnl or inl disagrees with its largest value")
    numbers = [seed["seed"] for seed in seeds]
    if record["worst_seed"] not in numbers:
        raise PlotError(f"{path}: worst seed {record['worst_seed']} is not among the seeds")
    worst = min(seeds, key=lambda seed: seed["sndr_db"])
    if worst["sndr_db"] < seeds[numbers.index(record["worst_seed"])]["sndr_db"]:
        raise PlotError(f"{path}: seed {worst['seed']} is worse than the worst seed")
    return record


def codes(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise PlotError(f"{where}: {count} codes expected")
    if not all(isinstance(value, int) and 0 <= value <= 1023 for value in values):
        raise PlotError(f"{where}: a code outside 0 to 1023")
    return values


def finite(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise PlotError(f"{where}: {count} values expected")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise PlotError(f"{where}: a value is not finite")
    return array


# --------------------------------------------------------------------------
# Run label
# --------------------------------------------------------------------------

def git(*arguments, root=ROOT, binary=False):
    result = subprocess.run(["git", "-C", root, *arguments], capture_output=True, timeout=60)
    if result.returncode != 0:
        raise PlotError(f"git {' '.join(arguments[:2])}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode()


def source_commit(inputs, root=ROOT):
    """Commit at which the tracked inputs of a run took the contents that it
    hashed, or None. Built files under build/ are left out."""
    tracked = {}
    for path, digest in inputs.items():
        path = os.path.normpath(path)
        if path.split(os.sep)[0] == "build":
            continue
        if tracked.get(path, digest) != digest:
            return None
        tracked[path] = digest
    if not tracked:
        return None
    paths = sorted(tracked)
    blobs = {}
    candidates = git("log", f"-{COMMIT_SEARCH}", "--format=%H", "HEAD", "--", *paths, root=root).split()
    for commit in candidates:
        listing = {}
        for line in git("ls-tree", "-r", "--full-tree", commit, "--", *paths, root=root).splitlines():
            meta, path = line.split("\t", 1)
            listing[path] = meta.split()[2]
        if set(listing) != set(paths):
            continue
        for blob in listing.values():
            if blob not in blobs:
                blobs[blob] = hashlib.sha256(git("cat-file", "blob", blob, root=root, binary=True)).hexdigest()
        if all(blobs[listing[path]] == tracked[path] for path in paths):
            return commit
    return None


def stamp(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def run_label(folder, root=ROOT):
    """Which run made a record: its date and the commit of its inputs."""
    report = os.path.join(folder, "report.json")
    if os.path.isfile(report):
        commit = source_commit(read_report(folder)["inputs"], root)
        if commit:
            return f"signoff run of {stamp(report)}, inputs as of commit {commit[:7]}"
        head = git("rev-parse", "--short", "HEAD", root=root).strip()
        return f"signoff run of {stamp(report)}, inputs of no commit (HEAD {head} at plot time)"

    # a signoff sim leaves no report
    table = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(table):
        raise PlotError(f"{folder}: neither report.json nor spec/values.csv")
    head = git("rev-parse", "--short", "HEAD", root=root).strip()
    return f"signoff sim of {stamp(table)}, HEAD {head} at plot time"


# --------------------------------------------------------------------------
# Characteristics
# --------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def split_where(where, corners):
    """Corner and qualifier of a where entry (tt sample 2, ff_hot vdd=1.08)."""
    match = re.match(r"^(\w+)(?:,?\s+(.+))?$", where)
    if not match or match.group(1) not in corners:
        raise PlotError(f"where {where!r} names no corner of the configuration")
    return match.group(1), match.group(2)


def conditions(entries, corners):
    """Words for the set of where entries of one row."""
    parsed = [split_where(entry["where"], corners) for entry in entries]
    plain = [corner for corner, qualifier in parsed if qualifier is None]
    samples = [(corner, qualifier) for corner, qualifier in parsed
               if qualifier and re.fullmatch(r"sample \d+", qualifier)]
    others = [(corner, qualifier) for corner, qualifier in parsed
              if qualifier and (corner, qualifier) not in samples]
    words = []
    if plain:
        words.append("every corner" if sorted(plain) == sorted(corners) else ", ".join(plain))
    for corner in sorted({corner for corner, _ in samples}, key=corners.index):
        count = sum(1 for name, _ in samples if name == corner)
        words.append(f"{count} mismatch samples at {corner}")
    for corner, qualifier in others:
        qualifier = re.sub(r"(\w+)=(\S+)", lambda m: f"{m.group(1)} {m.group(2)}", qualifier)
        words.append(f"{qualifier} at {corner}" if qualifier.startswith(("sigma", "mean", "3sigma"))
                     else f"{corner}, {qualifier}")
    return "; ".join(words)


def characteristic(row, entries, corners, typical):
    """Least, typical and greatest value of a row over its where entries."""
    if not entries:
        return None, None, None
    values = [entry["value"] for entry in entries]
    typical_values = []
    for entry in entries:
        corner, qualifier = split_where(entry["where"], corners)
        if corner == typical and (qualifier is None or not qualifier.startswith("sample")) \
                and (qualifier is None or "=" not in qualifier):
            typical_values.append(entry["value"])
    if len(typical_values) > 1:
        raise PlotError(f"row {row}: {len(typical_values)} typical values")
    return min(values), (typical_values[0] if typical_values else None), max(values)


def spec_status(report):
    """met, missed or measured for each row the report judged."""
    spec = report["checks"]["spec"]
    status = {}
    for item in spec["items"]:
        if item["status"] not in ("pass", "fail"):
            raise PlotError(f"report: row {item['name']} has status {item['status']!r}")
        status[item["name"]] = "met" if item["status"] == "pass" else "missed"
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), (met|missed|measured)( on the |: )", note)
        if match:
            status[match.group(1)] = match.group(2)
    return status


def row_status(row, entries, judged):
    stretch = row.get("stretch", False)
    if not entries:
        return "not measured"
    if row["name"] not in judged:
        raise PlotError(f"row {row['name']} has values but no verdict in the report")
    verdict = judged[row["name"]]
    if verdict == "measured":
        return "stretch, no limit"
    return f"stretch, {verdict}" if stretch else verdict


def row_source(row, folder, config):
    bench = row["figure"].split(".")[0]
    if bench not in config["benches"]:
        return "no bench", None
    if "command" in config["benches"][bench]:
        if bench not in COMMAND_SOURCES:
            raise PlotError(f"no source known for the command bench {bench}")
        return COMMAND_SOURCES[bench], None
    if not os.path.isdir(os.path.join(folder, "spec", bench)):
        return "not run", None
    cells = run_cells(folder, bench)
    return source_text(cells, config["library"].get("cells", [])), cells


def table_rows(config, folder, values, report):
    corners = [corner["name"] for corner in config["corners"]]
    typical = typical_corner(config)
    judged = spec_status(report)
    by_row = {}
    for entry in values:
        by_row.setdefault(entry["row"], []).append(entry)
    names = {row["name"] for row in config["rows"]}
    stray = sorted(set(by_row) - names)
    if stray:
        raise PlotError(f"values of rows that the configuration does not have: {' '.join(stray)}")
    rows, netlists = [], {}
    for row in config["rows"]:
        if "figure" not in row:
            continue
        entries = by_row.get(row["name"], [])
        least, middle, greatest = characteristic(row["name"], entries, corners, typical)
        units = {entry["unit"] for entry in entries}
        if len(units) > 1 or (units and units != {row.get("unit", "")}):
            raise PlotError(f"row {row['name']}: unit {' '.join(sorted(units))} in the run, "
                            f"{row.get('unit', '')!r} in the configuration")
        source, cells = row_source(row, folder, config)
        if cells is not None:
            netlists[row["figure"].split(".")[0]] = cells
        rows.append({"name": row["name"], "figure": row["figure"],
                     "conditions": conditions(entries, corners) if entries else "",
                     "min": least, "typ": middle, "max": greatest, "limit": limit_text(row),
                     "unit": row.get("unit", ""), "source": source,
                     "status": row_status(row, entries, judged)})
    return rows, netlists


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text = cell if cell not in ("", None) else "\\-"
            lines.append(("   * - " if index == 0 else "     - ") + text)
    return lines + [""]


def characteristics_rows(rows):
    body = []
    for row in rows:
        body.append([row["name"], f"``{row['figure']}``", row["conditions"],
                     number(row["min"]) if row["min"] is not None else "",
                     number(row["typ"]) if row["typ"] is not None else "",
                     number(row["max"]) if row["max"] is not None else "",
                     row["limit"], row["unit"], row["source"], row["status"]])
    return body


def netlist_rows(netlists, order):
    body = []
    for bench in sorted(netlists):
        extracted, drawn = netlist_summary(netlists[bench], order)
        body.append([bench, extracted, drawn])
    return body


HEADER = ["Row", "Figure", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]
WIDTHS = [14, 16, 14, 7, 7, 7, 9, 6, 11, 9]


def characteristics_text(sections, run, model_run, folder="build/signoff/stillo"):
    """sections: (title, run label, rows, netlists, cell order, netlist words)."""
    ramp_run = run if model_run == run else f"{run}, model bench from the {model_run}"
    origin = f"Generated by scripts/plots.py (make datasheet) from the {run} in {folder}"
    if model_run != run:
        origin += f", with the model records of the {model_run}"
    for title, label, *_ in sections:
        if label != run:
            origin += f", and from the {label} for the {title.split(' ', 1)[1].lower()}"
    origin = textwrap.wrap(origin + ". Do not edit by hand.", 73)
    lines = [".. " + "=" * 74,
             ".. characteristics.rst    Electrical characteristics of the sign-off run",
             ".. " + "=" * 74] + [".. " + line for line in origin] + ["",
             f".. |run| replace:: {run}",
             f".. |model_run| replace:: {model_run}",
             f".. |ramp_run| replace:: {ramp_run}", ""]
    for title, label, rows, netlists, order, words in sections:
        name = title.split(" ", 1)[1].lower()
        lines += [title, "~" * len(title), ""]
        lines += [f"The table below gives every row of the {name} configuration from "
                  f"the {label}. Min and Max are taken over every corner and sample that the "
                  f"row was run at, and Typ is the typical corner's value.", ""]
        lines += list_table(HEADER, characteristics_rows(rows), WIDTHS)
        if netlists:
            lines += [f"The netlist column of that run's values table reads {words} for these "
                      f"rows. The source column above is read from the subcircuits that each "
                      f"bench simulated (its cells.spice and the subcircuits of its run.sp), "
                      f"which the table below gives.", ""]
            lines += list_table(["Bench", "Extracted", "Schematic"], netlist_rows(netlists, order),
                                [20, 40, 40])
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def render(figure, label):
    """PNG bytes with the run named in the figure and no date or version."""
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, label, fontsize=6, color="#555555", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return buffer.getvalue()


def colour(index):
    return COLOURS[index % len(COLOURS)]


def worst_sine(records):
    """Corner and seed of the lowest SNDR over every corner."""
    worst = None
    for corner, record in records.items():
        for seed in record["seeds"]:
            if worst is None or seed["sndr_db"] < worst[1]["sndr_db"]:
                worst = (corner, seed)
    return worst


def worst_linearity(records, key):
    """Corner and seed with the largest |DNL| or |INL|."""
    worst = None
    for corner, record in records.items():
        for seed in record["seeds"]:
            size = float(np.max(np.abs(seed[key])))
            if worst is None or size > worst[2]:
                worst = (corner, seed, size)
    return worst


def plot_spectrum(records, label):
    corner, seed = worst_sine(records)
    power = spectrum.spectrum_dbfs(seed["sine"])
    frequency = np.arange(len(power)) * SAMPLE_RATE / model.POINTS / 1e3
    figure, (axis,) = new_figure()
    axis.plot(frequency[1:], power[1:], color=colour(0), linewidth=0.7)
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(f"Model, coherent -1 dBFS sine at bin {model.SINE_BIN} of {model.POINTS}, full mode")
    lines = [f"worst: {corner}, seed {seed['seed']}, SNDR {seed['sndr_db']:.2f} dB"]
    for name, record in records.items():
        low = min(record["seeds"], key=lambda item: item["sndr_db"])
        near = min(item["sndr_nyquist_db"] for item in record["seeds"])
        lines.append(f"{name}: SNDR {low['sndr_db']:.2f} dB, near Nyquist {near:.2f} dB "
                     f"(worst of {len(record['seeds'])} seeds)")
    axis.text(0.98, 0.97, "\n".join(lines), transform=axis.transAxes, ha="right", va="top",
              fontsize=7, bbox={"facecolor": "white", "edgecolor": "#999999"})
    axis.grid(True, linewidth=0.3)
    return render(figure, label)


def plot_linearity(records, label):
    figure, axes = new_figure(columns=2)
    for axis, key, name in ((axes[0], "dnl", "DNL"), (axes[1], "inl", "INL")):
        corner, seed, size = worst_linearity(records, key)
        values = np.asarray(seed[key])
        axis.plot(np.arange(1, len(values) + 1), values, color=colour(0), linewidth=0.6)
        axis.set_xlim(0, 1024)
        axis.set_xlabel("Code")
        axis.set_ylabel(f"{name} (LSB)")
        axis.set_title(f"Model {name}, {corner}, seed {seed['seed']}, |{name}| {size:.3f} LSB")
        axis.grid(True, linewidth=0.3)
    return render(figure, label)


def delta_codes(folder, corner):
    path = os.path.join(folder, "spec", "delta", corner, "delta.txt")
    try:
        record = adc.read_record(path, delta.NAMES)
        found, abandoned = adc.conversions(record)
        if abandoned:
            raise adc.RecordError(f"{len(abandoned)} abandoned conversions")
        delta.compare(found, model.RAMP_CONVERSIONS)
    except adc.RecordError as error:
        raise PlotError(f"{path}: {error}") from None
    return found[:model.RAMP_CONVERSIONS], found[model.RAMP_CONVERSIONS:]


def plot_delta(folder, corners, records, label):
    from matplotlib.ticker import MaxNLocator
    figure, axes = new_figure(columns=2)
    index = np.arange(model.RAMP_CONVERSIONS)

    # corners side by side, so equal codes stay visible
    shift = {corner: 0.08 * (position - (len(corners) - 1) / 2) for position, corner in enumerate(corners)}
    for position, corner in enumerate(corners):
        first, second = delta_codes(folder, corner)
        axes[0].plot(index + shift[corner], [c["code"] for c in first], "o-", color=colour(position),
                     markersize=4, linewidth=0.8, label=f"{corner}, delta path")
        axes[0].plot(index + shift[corner], [c["code"] for c in second], "x--", color=colour(position),
                     markersize=5, linewidth=0.8, label=f"{corner}, full_only")
    axes[0].set_title("Delta bench, transistors")
    for corner, record in records.items():
        position = corners.index(corner)
        axes[1].plot(index + shift[corner], record["transistor_ramp"], "o-", color=colour(position),
                     markersize=4, linewidth=0.8, label=f"{corner}, transistors")
        axes[1].plot(index + shift[corner], record["model_ramp"], "s--", color=colour(position),
                     markersize=5, fillstyle="none", linewidth=0.8, label=f"{corner}, model")
    axes[1].set_title("Model bench, model against transistors")
    for axis in axes:
        axis.set_xlabel("Conversion (0 full, 1 to 5 delta)")
        axis.set_ylabel("Code")
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.legend(loc="upper left")
        axis.grid(True, linewidth=0.3)
    return render(figure, label)


def fallback_windows(folder, corner):
    """Top plate over each fallback conversion, from cycle 0 to cycle 16."""
    path = os.path.join(folder, "spec", "convert", corner, "convert.txt")
    try:
        record = adc.read_record(path, convert.NAMES)
        found, _ = adc.conversions(record)
    except adc.RecordError as error:
        raise PlotError(f"{path}: {error}") from None
    windows = {}
    for index, conversion in enumerate(found):
        if conversion["path"] != "fallback":
            continue
        start = conversion["sample_s"] - 3 * PERIOD_S
        if start < record["time"][0] or start + 16 * PERIOD_S > record["time"][-1]:
            raise PlotError(f"{path}: conversion {index} lies partly outside the record")
        inside = (record["time"] >= start) & (record["time"] <= start + 16 * PERIOD_S)
        windows[index] = {"cycles": (record["time"][inside] - start) / PERIOD_S,
                          "top": record["v(xadc.top)"][inside],
                          "from_v": found[index - 1]["vin"] if index else None,
                          "to_v": conversion["vin"]}
    if not windows:
        raise PlotError(f"{path}: no conversion fell back")
    return windows


def plot_top_plate(folder, corners, band, label):
    windows = {corner: fallback_windows(folder, corner) for corner in corners}
    shared = set.intersection(*(set(found) for found in windows.values()))
    if not shared:
        raise PlotError("no fallback conversion is common to every corner")
    chosen = max(sorted(shared), key=lambda index: max(np.ptp(windows[c][index]["top"]) for c in corners))
    figure, (axis,) = new_figure()
    axis.axhspan(band[0], band[1], color="#dddddd", zorder=0, label="budgeted top-plate range")
    for position, corner in enumerate(corners):
        window = windows[corner][chosen]
        axis.plot(window["cycles"], window["top"], color=colour(position), linewidth=0.8,
                  label=f"{corner}, {window['top'].min():.3f} to {window['top'].max():.3f} V")
    first = windows[corners[0]][chosen]
    axis.axvline(3, color="#777777", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 16)
    axis.set_ylim(0, max(1.3, band[1] + 0.1))
    axis.set_xlabel("Cycle of the conversion (62.5 ns), sample falls at 3")
    axis.set_ylabel("v(xadc.top) (V)")
    axis.set_title(f"Convert bench, conversion {chosen} falls back "
                   f"({first['from_v']:.2f} V to {first['to_v']:.2f} V at {corners[0]})")
    axis.legend(loc="lower right")
    axis.grid(True, linewidth=0.3)
    return render(figure, label)


def plot_power(folder, corners, label):
    figures = {corner: read_figures(os.path.join(folder, "spec", "power", corner, "post.log"),
                                    ["full_uw", "delta_uw"]) for corner in corners}
    figure, (axis,) = new_figure()
    place = np.arange(len(corners))
    for offset, name, words, position in ((-0.18, "full_uw", "full_only", 0), (0.18, "delta_uw", "delta", 1)):
        heights = [figures[corner][name] for corner in corners]
        bars = axis.bar(place + offset, heights, width=0.34, color=colour(position), label=words)
        axis.bar_label(bars, fmt="%.1f", fontsize=7)
    axis.set_xticks(place, corners)
    axis.set_ylabel("Analog supply power at 1 MS/s (uW)")
    axis.set_title("Power bench, transistors, controller and reference excluded")
    axis.set_ylim(0, 1.2 * max(max(values.values()) for values in figures.values()))
    axis.legend(loc="upper left")
    axis.grid(True, axis="y", linewidth=0.3)
    return render(figure, label)


def plot_wake(folder, corners, limit_ns, label):
    figure, (axis,) = new_figure()
    tolerance = 0.02
    axis.axhline(100 * tolerance, color="#777777", linewidth=0.8, linestyle="--")
    axis.text(-45, 100 * tolerance * 1.15, "2% band", fontsize=7, color="#555555")
    for position, corner in enumerate(corners):
        record_path = os.path.join(folder, "spec", "startup", corner, "startup.txt")
        try:
            record = adc.read_record(record_path, startup.NAMES)
            rise = startup.events(record)["rise"]
            figures, _ = startup.measure(record, tolerance)
        except adc.RecordError as error:
            raise PlotError(f"{record_path}: {error}") from None
        settled = figures["i_bias_ua"] * 1e-6
        if settled < 0.1e-6:
            raise PlotError(f"{record_path}: the bias generator never started")
        time_ns = (record["time"] - rise) * 1e9
        inside = (time_ns >= -50) & (time_ns <= 600)
        error_pct = 100 * np.abs(record["i(vmeter)"][inside] / settled - 1)
        axis.plot(time_ns[inside], np.maximum(error_pct, 1e-3), color=colour(position), linewidth=0.8,
                  label=f"{corner}, {figures['i_bias_ua']:.2f} uA settled, "
                        f"within 2% after {figures['settle_en_ns']:.0f} ns")
    axis.axvline(limit_ns, color="#777777", linewidth=0.8, linestyle=":")
    axis.text(limit_ns, 300, f" startup row, {limit_ns:g} ns", fontsize=7, color="#555555")
    axis.set_yscale("log")
    axis.set_xlim(-50, 600)
    axis.set_ylim(1e-3, 1e3)
    axis.set_xlabel("Time after en rises (ns)")
    axis.set_ylabel("Bias current from its settled value (%)")
    axis.set_title("Startup bench, bias generator with the pre-amplifier tail as load")
    axis.legend(loc="lower left")
    axis.grid(True, linewidth=0.3)
    return render(figure, label)


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def row_limit(config, name, key):
    for row in config["rows"]:
        if row["name"] == name:
            if key not in row:
                raise PlotError(f"row {name} has no {key}")
            return float(row[key])
    raise PlotError(f"the configuration has no row {name}")


def model_records(folder, corners, every=True):
    """Records of the model bench by corner. A folder that is not the run
    itself may hold some corners only."""
    records = {}
    for corner in corners:
        path = os.path.join(folder, "spec", "model", corner, "model_records.json")
        if every or os.path.isdir(os.path.dirname(path)):
            records[corner] = read_model_records(path, corner)
    if not records:
        raise PlotError(f"{folder}: no model record at any corner")
    return records


def check_drawn(stillo_report, block_report):
    """A block's run must have drawn the same layouts as the converter's."""
    for path, digest in stillo_report["inputs"].items():
        if path.startswith("build/gds/") and block_report["inputs"].get(path, digest) != digest:
            raise PlotError(f"the {block_report['name']} run was made with another {path}")


def block_runs(run, given):
    """Folder of each drawn block's run: NAME=FOLDER, else beside the run."""
    folders = {name: os.path.join(os.path.dirname(run), name) for name, _ in DRAWN}
    for text in given or []:
        name, _, folder = text.partition("=")
        if name not in folders or not folder:
            raise PlotError(f"--block-run {text}: NAME=FOLDER with NAME one of {' '.join(folders)}")
        folders[name] = os.path.normpath(folder)
    return folders


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet figures and table from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/stillo")
    parser.add_argument("--block-run", action="append", default=None, metavar="NAME=FOLDER",
                        help="run of a drawn block's configuration (default: NAME beside the run)")
    parser.add_argument("--model-run", action="append", default=None,
                        help="take the model records from this folder in place of the run (repeatable)")
    parser.add_argument("--figures", default=os.path.join(ROOT, FIGURES))
    parser.add_argument("--table", default=os.path.join(ROOT, TABLE))
    args = parser.parse_args(arguments)
    run = os.path.normpath(args.run)

    try:
        stillo = read_config(CONFIGS["stillo"])
        corners = [corner["name"] for corner in stillo["corners"]]

        # runs and their labels
        report = read_report(run)
        if report["name"] != "stillo":
            raise PlotError(f"{run}: a run of {report['name']}, stillo expected")
        label = run_label(run)
        blocks = []
        for (name, title), folder in zip(DRAWN, block_runs(run, args.block_run).values()):
            block_report = read_report(folder)
            if block_report["name"] != name:
                raise PlotError(f"{folder}: a run of {block_report['name']}, {name} expected")
            check_drawn(report, block_report)
            blocks.append((title, folder, read_config(CONFIGS[name]), run_label(folder), block_report))

        # model records, from the run unless other folders are given
        if args.model_run:
            records = {}
            for folder in args.model_run:
                for corner, record in model_records(folder, corners, every=False).items():
                    if corner in records:
                        raise PlotError(f"two model records of corner {corner}")
                    records[corner] = record
            records = {corner: records[corner] for corner in corners if corner in records}
            model_label = "; ".join(run_label(folder) for folder in args.model_run)
        else:
            records = model_records(run, corners)
            model_label = label

        # table
        sections = []
        for title, folder, config, run_words, this_report in [
                ("4.1 Converter", run, stillo, label, report)] + blocks:
            values = read_values(folder)
            rows, netlists = table_rows(config, folder, values, this_report)
            words = " and ".join(sorted({entry["netlist"] for entry in values})) or "nothing"
            sections.append((title, run_words, rows, netlists, config["library"].get("cells", []), words))
        text = characteristics_text(sections, label, model_label, run)

        # figures
        band = (row_limit(stillo, "cdac_top_min", "min"), row_limit(stillo, "cdac_top_max", "max"))
        both = label if model_label == label else f"{label}; model bench: {model_label}"
        pictures = {
            "spectrum.png": plot_spectrum(records, model_label),
            "linearity.png": plot_linearity(records, model_label),
            "delta_ramp.png": plot_delta(run, corners, records, both),
            "top_plate.png": plot_top_plate(run, corners, band, label),
            "power.png": plot_power(run, corners, label),
            "wake.png": plot_wake(run, corners, row_limit(stillo, "startup", "max"), label),
        }
    except (PlotError, spectrum.SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # nothing is written unless every figure was made
    os.makedirs(args.figures, exist_ok=True)
    for name, data in pictures.items():
        with open(os.path.join(args.figures, name), "wb") as handle:
            handle.write(data)
    with open(args.table, "w") as handle:
        handle.write(text + "\n")
    print(f"wrote {args.table} and {len(pictures)} figures in {args.figures} from the {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
