#!/usr/bin/env python3
# ==========================================================================
# run.py    Stock OpenROAD flow of the controller and its figures
# ==========================================================================
"""Usage: python3 flow/run.py"""

import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
WORK = ROOT / "build" / "flow"
STAGE = ("ihp-sg13g2", "sar_ctrl", "base")

NUM_CORES = 2
FLOW_MINUTES = 30
STA_MINUTES = 5

# strobe is the generated clock's own port, so it has no output delay.
CLOCK_PORTS = {"strobe"}

# Chip-level density and coverage rules are judged on the filled chip, and
# a block of this size cannot meet them alone (its Activ and GatPoly
# density is set by the cells). Every other KLayout marker is counted.
CHIP_LEVEL_RULE = re.compile(r"density|coverage", re.IGNORECASE)


class FlowError(Exception):
    pass


# --------------------------------------------------------------------------
# Report parsing
# --------------------------------------------------------------------------

def count_metric(metrics, key):
    """A non-negative whole count from a flow metrics record."""
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"metric {key} is {value!r}, not a count")
    return value


def route_counts(text):
    """Detailed-route DRC errors and antenna nets from 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a record")
    return (count_metric(metrics, "detailedroute__route__drc_errors"),
            count_metric(metrics, "detailedroute__antenna__violating__nets"))


def drc_markers(text):
    """KLayout markers in a report database, as (counted, chip_level)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"DRC report unreadable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError("DRC report has no categories or items")

    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name:
            descriptions[name] = category.findtext("description") or ""

    counted = chip_level = 0
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise FlowError(f"DRC marker of unknown rule {rule!r}")
        if CHIP_LEVEL_RULE.search(descriptions[rule]):
            chip_level += 1
        else:
            counted += 1
    return counted, chip_level


def worst_slack(text):
    """Worse of the setup and hold slack that report_worst_slack printed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            continue
        if match[1] in found:
            raise FlowError(f"worst slack {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"worst slack {match[1]} unreadable: {match[2]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {match[1]} is {match[2]}, so nothing is timed")
        found[match[1]] = value
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst slack {side} in the timing log")
    return min(found.values())


def untimed_names(text):
    """Objects that check_setup -verbose lists, with the warning's count."""
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"Warning: There (?:is|are) (\d+) (.*)\.$", line.strip())
        if not match:
            continue
        listed = []
        for following in lines[index + 1:]:
            if not following.startswith("  ") or not following.strip():
                break
            listed.append(following.strip())
        if len(listed) != int(match[1]):
            raise FlowError(f"check_setup says {match[1]} {match[2]} but lists {len(listed)}")
        names += listed
    return names


def timed_slack(text):
    """Worst slack of a timing log in which only the clock ports are untimed."""
    untimed = set(untimed_names(text)) - CLOCK_PORTS
    if untimed:
        raise FlowError(f"untimed: {', '.join(sorted(untimed))}")
    return worst_slack(text)


# --------------------------------------------------------------------------
# Flow runs
# --------------------------------------------------------------------------

def run_logged(command, log, minutes, env=None):
    """Runs a command in its own process group, output to log."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT,
                                   env=env, start_new_session=True)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
    if status != 0:
        raise FlowError(f"{' '.join(map(str, command[:4]))} ... exited with {status}, see {log}")
    return log.read_text()


def make_command(flow_home, *arguments):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={NUM_CORES}", *arguments]


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def violations(logs, reports):
    route_drc, antenna = route_counts(read_report(logs / "5_2_route.json"))
    klayout, chip_level = drc_markers(read_report(reports / "6_drc.lyrdb"))
    print(f"route drc {route_drc}, klayout drc {klayout}, antenna nets {antenna}, "
          f"chip-level density markers left out {chip_level}")
    return route_drc + klayout + antenna


def corner_slack(flow_home, logs, corner):
    env = dict(os.environ, STA_CORNER=corner)
    text = run_logged(make_command(flow_home, "run", f"RUN_SCRIPT={STA_SCRIPT}",
                                   f"RUN_LOG_NAME_STEM=7_sta_{corner}"),
                      logs / f"7_sta_{corner}.make.log", STA_MINUTES, env)
    return timed_slack(text)


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("FLOW_HOME does not hold the OpenROAD flow scripts", file=sys.stderr)
        return 1

    # make splits every path at blanks
    if re.search(r"\s", str(ROOT)):
        print(f"the flow cannot run under a path with blanks ({ROOT})", file=sys.stderr)
        return 1

    # fresh run, so that no old report can stand in
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    logs = WORK.joinpath("logs", *STAGE)
    reports = WORK.joinpath("reports", *STAGE)

    start = time.monotonic()
    try:
        run_logged(make_command(flow_home, "finish", "drc"), WORK / "flow.log", FLOW_MINUTES)
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"flow finished in {time.monotonic() - start:.0f} s")

    figures, failed = {}, False
    measures = [("violations", lambda: violations(logs, reports)),
                ("slack_slow_ns", lambda: corner_slack(flow_home, logs, "slow")),
                ("slack_fast_ns", lambda: corner_slack(flow_home, logs, "fast"))]
    for name, measure in measures:
        try:
            figures[name] = measure()
        except FlowError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
