# ==========================================================================
# test_rtl.py    Controller testbenches in Icarus, lint and synthesis
# ==========================================================================
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "rtl" / "sar_ctrl.sv")]


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)


def test_controller_bench(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    build = run(["iverilog", "-g2012", "-o", "tb.vvp", *SOURCES,
                 str(ROOT / "tests" / "rtl" / "tb_sar_ctrl.sv")], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "tb.vvp"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "FAIL" not in result.stdout, result.stdout
    assert "reset_unknowns = 0" in result.stdout
    assert "PASS" in result.stdout.splitlines()[-2:][0] or "PASS" in result.stdout


def test_controller_benches(tmp_path):
    assert shutil.which("iverilog"), "iverilog is missing"
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "rtl.py")], capture_output=True,
                            text=True, timeout=600, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["failures"] == "0", result.stderr
    assert figures["reset_unknowns"] == "0", result.stderr
    assert int(figures["checks"]) > 0


def test_controller_lint(tmp_path):
    assert shutil.which("verilator"), "verilator is missing"
    result = run(["verilator", "--lint-only", "-Wall", *SOURCES], tmp_path)
    assert result.returncode == 0, result.stderr


def test_controller_synthesis(tmp_path):
    assert shutil.which("yosys"), "yosys is missing"
    result = run(["yosys", "-q", "-p", f"read_slang {SOURCES[0]}; synth -top sar_ctrl"], tmp_path)
    assert result.returncode == 0, result.stderr + result.stdout
