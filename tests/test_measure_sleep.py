# ==========================================================================
# test_measure_sleep.py    Power-down current post script
# ==========================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

import records

SCRIPT = records.MEASURE / "sleep.py"
NAMES = ["v(en)", "i(vdda)", "i(vref)"]


def sleep_record(supply_ua=0.2, reference_ua=0.07, fall=3e-6, end=5.1e-6, rises=None):
    time = np.union1d(np.linspace(0.0, end, 2000), [fall, fall + 1e-9])
    enable = np.where(time < fall + 1e-9, 1.2, 0.0)
    if rises is not None:
        enable = np.where(time > rises, 1.2, enable)
    awake = time < fall
    # sources deliver, so their branch currents are negative; 50 uA while awake
    supply = np.where(awake, -50e-6, -supply_ua * 1e-6)
    reference = np.where(awake, -9e-6, -reference_ua * 1e-6)
    return {"time": time, "v(en)": enable, "i(vdda)": supply, "i(vref)": reference}


def run(tmp_path, record=None, names=NAMES, text=None):
    path = tmp_path / "sleep.txt"
    if text is not None:
        path.write_text(text)
    elif record is not None:
        records.write(path, record, names)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=records.ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_known_current(tmp_path):
    found = records.figures(run(tmp_path, sleep_record(0.2, 0.07)))
    assert found["i_vdda_ua"] == pytest.approx(0.2, rel=1e-3)
    assert found["i_vref_ua"] == pytest.approx(0.07, rel=1e-3)
    assert found["i_ua"] == pytest.approx(0.27, rel=1e-3)


def test_double_current_doubles_figure(tmp_path):
    found = records.figures(run(tmp_path, sleep_record(0.4, 0.14)))
    assert found["i_ua"] == pytest.approx(0.54, rel=1e-3)


def test_supplies_not_swapped(tmp_path):
    found = records.figures(run(tmp_path, sleep_record(0.07, 0.2)))
    assert found["i_vdda_ua"] == pytest.approx(0.07, rel=1e-3)
    assert found["i_vref_ua"] == pytest.approx(0.2, rel=1e-3)


def test_current_sign(tmp_path):
    # a source that sinks current gives a negative figure, never its magnitude
    found = records.figures(run(tmp_path, sleep_record(-0.2, 0.07)))
    assert found["i_vdda_ua"] == pytest.approx(-0.2, rel=1e-3)


def test_awake_current_left_out(tmp_path):
    # the window starts 1.02 us after en falls, so 50 uA before it never counts
    found = records.figures(run(tmp_path, sleep_record(fall=3.0e-6, end=5.02e-6)))
    assert found["i_ua"] == pytest.approx(0.27, rel=1e-3)


@pytest.mark.parametrize("options, message", [
    ({"fall": 4.5e-6}, "starts less than 1 us"),
    ({"rises": 4.5e-6}, "en rises again"),
])
def test_bad_sequence(tmp_path, options, message):
    result = run(tmp_path, sleep_record(**options))
    assert records.failed(result) and message in result.stderr


def test_missing_record(tmp_path):
    assert records.failed(run(tmp_path))


def test_missing_column(tmp_path):
    assert records.failed(run(tmp_path, sleep_record(), names=["v(en)", "i(vdda)"]))


@pytest.mark.parametrize("kind", ["garbled", "truncated"])
def test_damaged_record(tmp_path, kind):
    good = records.text(sleep_record(), NAMES)
    assert records.failed(run(tmp_path, text=records.damage(good, kind)))
