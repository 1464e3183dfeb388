# ==========================================================================
# blockrun.py    Decks on the sign-off netlist, run from a command
# ==========================================================================
"""A command bench gets the corner's models in $SIGNOFF_HEADER and the cells
in $SIGNOFF_NETLIST. These helpers put a project deck on top of them, as the
sign-off does for a plain deck, and run it in its own folder."""

import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "stillo.toml")

# an hour guards against a hung simulator; a run that reaches it fails
TIMEOUT_S = 3600


class RunError(Exception):
    pass


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def netlist_cells(netlist_text):
    return {match.lower() for match in
            re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


def deck_lines(path, cells, root):
    """Lines of a deck or include file with every cell's own copy dropped,
    .inc files inlined and other includes made absolute."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such deck")
    folder = os.path.dirname(os.path.abspath(path))
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
            if not match:
                lines.append(line.replace("$ROOT", root))
                continue
            target = os.path.normpath(os.path.join(folder, match.group(1).strip("'\"")))
            name, extension = os.path.splitext(os.path.basename(target))
            if extension == ".sp" and name.lower() in cells:
                continue
            if extension == ".inc":
                lines += deck_lines(target, cells, root)
            else:
                if not os.path.isfile(target):
                    raise RunError(f"{path}: included {target} is missing")
                lines.append(f".include {target}")
    return lines


def assemble(deck_path, header_path, netlist_path, root=ROOT):
    """Title line, the corner's header and netlist, then the deck's body."""
    for path in (header_path, netlist_path):
        if not path or not os.path.isfile(path):
            raise RunError(f"{path}: no such header or netlist")
    with open(netlist_path) as handle:
        cells = netlist_cells(handle.read())
    if not cells:
        raise RunError(f"{netlist_path}: no subcircuit")
    lines = deck_lines(deck_path, cells, root)
    if not lines or lines[0].startswith("."):
        raise RunError(f"{deck_path}: no title line")
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}"]
                     + lines[1:]) + "\n"


def mismatch_header(text, seed):
    """The corner's header with the mismatch sections of the MOS, resistor
    and capacitor libraries and the given seed."""
    replaced, count = re.subn(r"^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_[a-z]+)\s*$",
                              r"\1_mismatch", text, flags=re.MULTILINE)
    if count != 2:
        raise RunError(f"header has {count} MOS libraries, 2 expected")
    for device in ("RES", "CAP"):
        replaced, count = re.subn(rf"^(\.lib\s+\S*corner{device}\.lib\s+{device.lower()}_[a-z]+)\s*$",
                                  r"\1_mismatch", replaced, flags=re.MULTILINE)
        if count != 1:
            raise RunError(f"header has {count} {device} libraries, 1 expected")
    replaced, count = re.subn(r"\bseed=\d+", f"seed={int(seed)}", replaced)
    if count != 1:
        raise RunError("header has no seed option")
    return replaced


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def prepare(folder):
    """A run folder with the kit's ngspice start-up file in it."""
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                        "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise RunError(f"{init}: the kit's .spiceinit is missing")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))


def environment(folder):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["SIGNOFF_DIR"] = folder
    return env


def start(deck_text, folder, name):
    """Starts ngspice on the deck; returns the process for finish()."""
    prepare(folder)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment(folder))
    return process, log, name


def finish(started, folder):
    process, log, name = started
    try:
        code = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        raise RunError(f"{name}: ngspice timed out") from None
    finally:
        log.close()
    check_log(os.path.join(folder, f"{name}.log"), code)


def check_log(path, code):
    with open(path) as handle:
        text = handle.read()
    if code != 0:
        raise RunError(f"{path}: ngspice exited with {code}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) or "interrupted" in line.lower():
            raise RunError(f"{path}: {line.strip()}")


def simulate(deck_text, folder, name):
    finish(start(deck_text, folder, name), folder)


# --------------------------------------------------------------------------
# Project benches
# --------------------------------------------------------------------------

def bench(name, config=CONFIG):
    """Deck and post command of one [[bench]] of the configuration."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for entry in benches:
        if entry.get("name") == name:
            if "deck" not in entry or "post" not in entry:
                raise RunError(f"bench {name} has no deck and post")
            return os.path.join(ROOT, entry["deck"]), entry["post"]
    raise RunError(f"no bench {name} in {config}")


def figures(text):
    """name = number lines of a post script."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"unparsed figure line: {line.strip()}") from None
    return found


def post(command, folder, wanted):
    """Runs a bench's post script on a run folder and returns its figures."""
    result = subprocess.run(command, shell=True, cwd=ROOT, capture_output=True, text=True,
                            env=environment(folder), timeout=600)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{command} in {folder}: {result.stderr.strip()}")
    found = figures(result.stdout)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{command} printed no {' '.join(missing)}")
    return found


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
