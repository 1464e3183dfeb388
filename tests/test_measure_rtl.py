# ==========================================================================
# test_measure_rtl.py    Controller bench runner and its output parsing
# ==========================================================================
import shutil
import sys

import pytest

import records
from conftest import CASES

sys.path.insert(0, str(records.MEASURE))
import rtl  # noqa: E402

CLEAN = (CASES / "rtl_controller_clean.log").read_text()
FAILING = (CASES / "rtl_controller_failing.log").read_text()
UNKNOWN = (CASES / "rtl_reset_unknown.log").read_text()
RESET_CLEAN = "reset_checks = 198288\nreset_unknowns = 0\n"


def controller(failures, fails=0, checks=5000):
    lines = [f"FAIL case {index}: dout is 3, 4 expected at 100.00 ns" for index in range(fails)]
    return "\n".join(lines + [f"checks = {checks}", f"failures = {failures}"]) + "\n"


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_clean_controller():
    assert rtl.controller_figures(CLEAN) == {"failures": 0, "checks": 137274}


def test_fail_lines_counted():
    assert rtl.controller_figures(FAILING) == {"failures": 3, "checks": 136797}


def test_clean_reset():
    assert rtl.reset_figures(RESET_CLEAN) == {"reset_unknowns": 0}


def test_unknown_bits_counted():
    assert rtl.reset_figures(UNKNOWN) == {"reset_unknowns": 3}


@pytest.mark.parametrize("failures, fails", [(2, 5), (5, 2)])
def test_larger_of_count_and_lines(failures, fails):
    assert rtl.controller_figures(controller(failures, fails))["failures"] == 5


@pytest.mark.parametrize("unknowns, fails", [(1, 4), (4, 1)])
def test_reset_larger_of_count_and_lines(unknowns, fails):
    text = "".join(f"FAIL case {index}: b[{index}] is x in reset at 3.00 ns\n"
                   for index in range(fails))
    text += f"reset_checks = 900\nreset_unknowns = {unknowns}\n"
    assert rtl.reset_figures(text) == {"reset_unknowns": 4}


def test_other_figures_ignored():
    assert rtl.figure("failures_seen = 9\nfailures = 2\n", "failures") == 2


# --------------------------------------------------------------------------
# Refused output
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "checks = 5000\n",
    "failures = 0\n",
    controller(0, checks=0),
    controller("2.5"),
    controller("-1"),
    controller("none"),
    controller(""),
    controller(0) + "failures = 0\n",
    controller(0) + "ERROR: tb_controller.sv:12: bad index\n",
    controller(0) + "FATAL: stillo_model.sv:118: cannot open params\n",
    "",
], ids=["no failures", "no checks", "no check ran", "fraction", "negative", "word", "empty value",
        "twice", "error", "fatal", "empty"])
def test_controller_refused(text):
    with pytest.raises(rtl.BenchError):
        rtl.controller_figures(text)


@pytest.mark.parametrize("text", [
    "reset_unknowns = 0\n",
    "reset_checks = 900\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
    "reset_checks = 900\nreset_unknowns = x\n",
], ids=["no checks", "no count", "no check ran", "garbled"])
def test_reset_refused(text):
    with pytest.raises(rtl.BenchError):
        rtl.reset_figures(text)


# --------------------------------------------------------------------------
# Runs that cannot finish
# --------------------------------------------------------------------------

BROKEN = {
    "syntax": "module tb_broken;\n  initial $display(\"failures = 0\")\nendmodule\n",
    "hang":   "module tb_broken;\n  initial forever #1;\nendmodule\n",
    "fatal":  "module tb_broken;\n  initial begin\n    $display(\"checks = 1\");\n"
              "    $display(\"failures = 0\");\n    $fatal(1, \"stop\");\n  end\nendmodule\n",
}


@pytest.fixture
def broken(tmp_path, monkeypatch):
    assert shutil.which("iverilog"), "iverilog is missing"

    def install(kind):
        (tmp_path / "tb_broken.sv").write_text(BROKEN[kind])
        monkeypatch.setattr(rtl, "ROOT", tmp_path)
        monkeypatch.setattr(rtl, "BENCHES", {"controller": ("tb_broken", ["tb_broken.sv"]),
                                             "reset": ("tb_broken", ["tb_broken.sv"])})
        monkeypatch.setattr(rtl, "RUN_S", 2)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    return install


@pytest.mark.parametrize("kind", ["syntax", "hang", "fatal"])
def test_run_fails_without_figures(broken, capsys, kind):
    broken(kind)
    with pytest.raises(SystemExit) as stop:
        rtl.main()
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    assert " = " not in out and "error:" in err


def test_missing_source(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rtl, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    with pytest.raises(SystemExit) as stop:
        rtl.main()
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    assert out == "" and "missing" in err
