# ==========================================================================
# test_rtl.py    Controller lint and synthesis
# ==========================================================================
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "rtl" / "sar_ctrl.sv")]


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)


def test_controller_lint(tmp_path):
    assert shutil.which("verilator"), "verilator is missing"
    result = run(["verilator", "--lint-only", "-Wall", *SOURCES], tmp_path)
    assert result.returncode == 0, result.stderr


def test_controller_synthesis(tmp_path):
    assert shutil.which("yosys"), "yosys is missing"
    result = run(["yosys", "-q", "-p", f"read_slang {SOURCES[0]}; synth -top sar_ctrl"], tmp_path)
    assert result.returncode == 0, result.stderr + result.stdout
