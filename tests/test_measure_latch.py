# ==========================================================================
# test_measure_latch.py    Latch regeneration on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

VDD = 1.2
PERIOD = 62.5e-9
FIRST_STROBE = 31.75e-9


def record(path, rise_delay, fall_delay, stuck=None, alternate=True, input_v=5e-3):
    """Strobe rising from FIRST_STROBE each period with 1 ns edges; q crosses
    mid-supply the given delay after the strobe's own mid-supply crossing."""
    time = np.arange(0, 500e-9, 0.01e-9)
    starts = FIRST_STROBE + PERIOD * np.arange(8)
    strobe = np.zeros_like(time)
    for start in starts:
        strobe = np.maximum(strobe, VDD * np.clip(np.minimum((time - start) / 1e-9,
                                                             (start + 30.25e-9 - time) / 1e-9), 0, 1))

    # input sign: negative at the first strobe, then alternating
    signs = np.array([(-1) ** (k + 1) if alternate else 1 for k in range(8)])
    difference = np.full_like(time, signs[0] * input_v)
    for k in range(1, 8):
        difference[time > starts[k] - 24e-9] = signs[k] * input_v
    inp = 0.355 + difference / 2
    inm = 0.355 - difference / 2

    # q from its settled level, switching through mid-supply at the delay
    q = np.full_like(time, VDD * (signs[0] > 0))
    for k in range(1, 8):
        if k == stuck or signs[k] == signs[k - 1]:
            continue
        delay = rise_delay if signs[k] > 0 else fall_delay
        cross = starts[k] + 0.5e-9 + delay
        ramp = np.clip((time - cross) / 0.2e-9 + 0.5, 0, 1)
        after = time >= cross - 0.1e-9
        q[after] = VDD * (ramp[after] if signs[k] > 0 else 1 - ramp[after])
    return write_record(path, {"time": time, "v(strobe)": strobe, "v(q)": q, "v(inp)": inp, "v(inm)": inm})


@pytest.mark.parametrize("rise, fall", [(1.5e-9, 2.5e-9), (3.0e-9, 2.0e-9)])
def test_worse_sign_in_both_orders(tmp_path, rise, fall):
    status, found, error = run_script("latch.py", ["--record", record(tmp_path / "l.txt", rise, fall)])
    assert status == 0, error
    assert found["decide_ok"] == 1
    assert found["regen_rise_ns"] == pytest.approx(rise * 1e9, abs=0.02)
    assert found["regen_fall_ns"] == pytest.approx(fall * 1e9, abs=0.02)
    assert found["regen_ns"] == pytest.approx(max(rise, fall) * 1e9, abs=0.02)


def test_wrong_decision_fails(tmp_path):
    status, found, _ = run_script("latch.py", ["--record", record(tmp_path / "l.txt", 1.5e-9, 2.5e-9, stuck=3)])
    assert status != 0
    assert found.get("decide_ok") == 0
    assert "regen_ns" not in found


def test_one_sign_fails(tmp_path):
    status, found, _ = run_script("latch.py", ["--record", record(tmp_path / "l.txt", 1.5e-9, 2.5e-9,
                                                                  alternate=False)])
    assert status != 0
    assert not found


def test_no_input_fails(tmp_path):
    status, found, _ = run_script("latch.py", ["--record", record(tmp_path / "l.txt", 1.5e-9, 2.5e-9,
                                                                  input_v=0)])
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("latch.py", ["--record", bad])
    assert status != 0
    assert not found
