# ==========================================================================
# rtl.py    Controller and reset testbenches in Icarus
# ==========================================================================
import contextlib
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

BENCHES = {
    "controller": ("tb_controller", ["rtl/sar_ctrl.sv", "model/stillo_model.sv",
                                     "benches/rtl/tb_controller.sv"]),
    "reset":      ("tb_reset", ["rtl/sar_ctrl.sv", "benches/rtl/tb_reset.sv"]),
}
COMPILE_S = 120
RUN_S     = 300
SHOWN     = 20

FIGURE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
# Output parsing
# --------------------------------------------------------------------------

def figure(text, name):
    """The one count printed as 'name = N'."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            values.append(match.group(2).strip())
    if not values:
        raise BenchError(f"no '{name} =' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} =' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unparsed count '{name} = {values[0]}'")
    return int(values[0])


def fail_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def simulator_errors(text):
    return [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL"))]


def failed_count(text, name):
    """A FAIL line the count leaves out still fails, so the larger is taken."""
    if simulator_errors(text):
        raise BenchError(simulator_errors(text)[0])
    return max(figure(text, name), len(fail_lines(text)))


def run_count(text, name):
    count = figure(text, name)
    if count == 0:
        raise BenchError(f"'{name} = 0': no check ran")
    return count


def controller_figures(text):
    return {"failures": failed_count(text, "failures"), "checks": run_count(text, "checks")}


def reset_figures(text):
    run_count(text, "reset_checks")
    return {"reset_unknowns": failed_count(text, "reset_unknowns")}


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@contextlib.contextmanager
def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.makedirs(folder, exist_ok=True)
        yield pathlib.Path(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="stillo_rtl_") as scratch:
            yield pathlib.Path(scratch)


def run(command, folder, limit):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {limit} s") from None


def simulate(folder, name):
    top, sources = BENCHES[name]
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing {' '.join(missing)}")
    image = folder / f"{name}.vvp"
    build = run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                 *[str(ROOT / source) for source in sources]], folder, COMPILE_S)
    if build.returncode != 0:
        raise BenchError(f"iverilog {name}: {build.stderr.strip()[-600:]}")
    result = run(["vvp", "-n", str(image)], folder, RUN_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {name} exited {result.returncode}: {result.stderr.strip()[-600:]}")
    return result.stdout


def main():
    try:
        with work_folder() as folder:
            controller = simulate(folder, "controller")
            reset = simulate(folder, "reset")
            figures = {**controller_figures(controller), **reset_figures(reset)}
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    for line in (fail_lines(controller) + fail_lines(reset))[:SHOWN]:
        print(line, file=sys.stderr)
    for name in ("failures", "checks", "reset_unknowns"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
