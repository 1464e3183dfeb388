# ==========================================================================
# run.py    Benches at the crossing corners, and their summary
# ==========================================================================
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/stillo_crossings.toml"
BUDGETS = "signoff/stillo.toml"
OUT = "build/crossings"

# The converter benches take 10 to 25 CPU minutes a run, so they run at one
# crossing only: slow transistors at -40 C and 1.08 V with bcs passives, where
# the equalize pulse is shortest and the pre-amplifier recovers least.
ONE_CROSSING = {"convert": "ss_cold_bcs", "dc": "ss_cold_bcs"}


class SummaryError(Exception):
    pass


# --------------------------------------------------------------------------
# Configuration
# --------------------------------------------------------------------------

def load_toml(path):
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_with_includes(path):
    """The configuration's own rows followed by those of its includes."""
    config = load_toml(path)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    specs = list(config.get("spec", []))
    for include in includes:
        specs += load_with_includes(include)["spec"]
    return {"spec": specs, "bench": config.get("bench", []), "corner": config.get("corner", [])}


def budgets(path, benches):
    """Bounds on the figures of these benches, as (figure, min, max, row).

    Rows sampled under mismatch and rows held at the typical corner alone do
    not bear on a crossing, and rows with no bound are left out."""
    rows = []
    for spec in load_with_includes(path)["spec"]:
        figure = spec.get("figure", "")
        if figure.split(".")[0] not in benches or "samples" in spec:
            continue
        if spec.get("corners") == ["tt"]:
            continue
        if "min" not in spec and "max" not in spec:
            continue
        bound = (figure, spec.get("min"), spec.get("max"))
        if bound not in [row[:3] for row in rows]:
            rows.append(bound + (spec["name"],))
    return rows


def bench_corners(benches, corners, one_crossing=ONE_CROSSING):
    """Corners of each bench, the converter benches first so that the longest
    runs start first."""
    for bench, corner in one_crossing.items():
        if bench not in benches:
            raise SummaryError(f"no bench {bench} in the configuration")
        if corner not in corners:
            raise SummaryError(f"no corner {corner} for {bench} in the configuration")
    ordered = [bench for bench in benches if bench in one_crossing]
    ordered += [bench for bench in benches if bench not in one_crossing]
    return {bench: [one_crossing[bench]] if bench in one_crossing else list(corners) for bench in ordered}


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def run_one(config, bench, corner, out):
    folder = os.path.join(out, bench, corner)
    log = folder + ".log"
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", folder, "-j", "1"]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, "a") as handle:
        handle.write(f"exit status {result.returncode}\n")
    return log


def parse_log(path, bench, corner):
    """Figures of one run as a dict of name to number, or SummaryError."""
    if not os.path.isfile(path):
        raise SummaryError("no log")
    with open(path) as handle:
        lines = handle.read().splitlines()
    status = [line for line in lines if line.startswith("exit status ")]
    if not status:
        raise SummaryError("run did not finish")
    if status[-1] != "exit status 0":
        raise SummaryError(status[-1])
    prefix = f"{bench} {corner}: "
    found = [line[len(prefix):] for line in lines if line.startswith(prefix)]
    if len(found) != 1:
        raise SummaryError(f"{len(found)} figure lines, 1 expected")
    figures = {}
    for item in found[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item.strip())
        if not match:
            raise SummaryError(f"unparsed figure '{item}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SummaryError(f"unparsed value in '{item}'") from None
    if not figures:
        raise SummaryError("no figures")
    return figures


# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"<= {high:g}"
    return f">= {low:g}"


def missed(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def summarize(results, corners_of, rows, command):
    """Text of the summary, the list of misses and the list of failed runs."""
    lines = [f"Benches at the crossing corners ({command})", ""]
    misses, failures = [], []
    for bench, corners in corners_of.items():
        names = []
        for corner in corners:
            figures = results[bench, corner]
            if isinstance(figures, dict):
                names += [name for name in figures if name not in names]
            else:
                failures.append(f"{bench} at {corner}: {figures}")
        bounds = {}
        for figure, low, high, row in rows:
            name = figure.split(".", 1)[1]
            if figure.startswith(bench + "."):
                bounds.setdefault(name, []).append((low, high, row))
                if name not in names:
                    names.append(name)
        header = ["figure", "budget"] + corners
        table = [header]
        for name in names:
            limits = bounds.get(name, [])
            cells = [name, "; ".join(bound_text(low, high) for low, high, row in limits)]
            for corner in corners:
                figures = results[bench, corner]
                if not isinstance(figures, dict):
                    cells.append("failed")
                    continue
                if name not in figures:
                    cells.append("none")
                    if limits:
                        failures.append(f"{bench} at {corner}: {name} not printed")
                    continue
                value = figures[name]
                broken = [(low, high, row) for low, high, row in limits if missed(value, low, high)]
                cells.append(f"{value:.4g}{'*' if broken else ''}")
                for low, high, row in broken:
                    misses.append(f"{bench}.{name} = {value:.4g} at {corner}, "
                                  f"budget {bound_text(low, high)} ({row})")
            table.append(cells)
        widths = [max(len(row[i]) for row in table) for i in range(len(header))]
        lines.append(bench)
        for cells in table:
            lines.append("  " + "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
        lines.append("")
    lines.append("Budgets missed (marked *)")
    lines += [f"  {miss}" for miss in misses] or ["  none"]
    lines.append("")
    lines.append("Runs failed")
    lines += [f"  {failure}" for failure in failures] or ["  none"]
    return "\n".join(lines) + "\n", misses, failures


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--budgets", default=BUDGETS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--summary-only", action="store_true", help="summarize the logs already in --out")
    args = parser.parse_args()

    try:
        config = load_toml(args.config)
        corners = [corner["name"] for corner in config.get("corner", [])]
        benches = [bench["name"] for bench in config.get("bench", [])]
        if not corners or not benches:
            raise SummaryError(f"{args.config}: no corners or no benches")
        corners_of = bench_corners(benches, corners)
        rows = budgets(args.budgets, benches)
    except (SummaryError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)

    # Runs, two at a time
    jobs = [(bench, corner) for bench, names in corners_of.items() for corner in names]
    if not args.summary_only:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = pool.map(lambda job: (job, run_one(args.config, *job, args.out)), jobs)
            for (bench, corner), log in done:
                print(f"{bench} at {corner}: {log}", flush=True)

    results = {}
    for bench, corner in jobs:
        try:
            results[bench, corner] = parse_log(os.path.join(args.out, bench, corner + ".log"), bench, corner)
        except SummaryError as error:
            results[bench, corner] = str(error)

    command = f"signoff sim {args.config} BENCH --corner CORNER"
    text, misses, failures = summarize(results, corners_of, rows, command)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
