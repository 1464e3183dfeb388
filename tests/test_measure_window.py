# ==========================================================================
# test_measure_window.py    Window decisions on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

VDD = 1.2
CYCLE = 62.5e-9
VCM = 0.6
LSB = 0.41e-3
# trial inputs at cycles 3, 4 and 5, in LSB, with the 0.5 V step as its sign
INPUTS = [(0, 0, 0), (1, -1, 1), (-1, 1, -1), (1, "+", -1), (-1, "-", 1)]
FIRST = 8


def volts(value, scale):
    if value == "+":
        return 0.5
    if value == "-":
        return -0.5
    return value * LSB * scale


def record(path, handover=5, wrong=(), trials=5, boost_late=0.0, kick=(0.4e-3, 10e-6),
           scales=(1.0, 1.0)):
    """wrong holds (trial, cycle) decisions that q gets wrong. kick moves
    the common mode and the difference of top and ref at trial 0's
    hand-over. scales sets the 1 LSB inputs of trials 1 and 2."""
    time = np.arange(0, (FIRST + 8 * trials + 2) * CYCLE, 0.1e-9)
    wbias, boost, q = (np.zeros_like(time) for _ in range(3))
    top, ref = np.full_like(time, VCM), np.full_like(time, VCM)
    for number in range(trials):
        start = (FIRST + 8 * number) * CYCLE
        inputs = INPUTS[number % len(INPUTS)]
        scale = scales[number - 1] if number in (1, 2) else 1.0
        wbias[(time > start + 2 * CYCLE) & (time < start + handover * CYCLE)] = VDD
        boost[(time > start + handover * CYCLE + boost_late) & (time < start + 6 * CYCLE)] = VDD
        for cycle, value in zip((3, 4, 5), inputs):
            inside = (time > start + cycle * CYCLE + 1e-9) & (time < start + (cycle + 1) * CYCLE)
            top[inside] += volts(value, scale)
            high = volts(value, scale) > 0
            if (number, cycle) in wrong:
                high = not high
            q[inside & (time > start + cycle * CYCLE + 35e-9)] = VDD * high
        if number == 0:
            after = time > start + handover * CYCLE
            top[after & (time < start + 7 * CYCLE)] += kick[0] + kick[1] / 2
            ref[after & (time < start + 7 * CYCLE)] += kick[0] - kick[1] / 2
    return write_record(path, {"time": time, "v(q)": q, "v(top)": top, "v(ref)": ref,
                               "v(wbias)": wbias, "v(boost)": boost})


def run(path, **options):
    return run_script("window.py", ["--record", record(path, **options)], vdd=VDD)


@pytest.mark.parametrize("handover", [4, 5])
def test_known_record(tmp_path, handover):
    status, found, error = run(tmp_path / "w.txt", handover=handover)
    assert status == 0, error
    assert found["decide_ok"] == 1
    assert found["window_ok"] == 1
    assert found["handover_ok"] == 1
    assert found["handover_edge"] == handover
    assert found["input_min_uv"] == pytest.approx(410, rel=1e-3)
    assert found["kick_cm_mv"] == pytest.approx(0.4, rel=1e-3)
    assert found["kick_diff_uv"] == pytest.approx(10, rel=1e-2)


def test_kick_sign(tmp_path):
    status, found, error = run(tmp_path / "w.txt", kick=(-0.3e-3, -20e-6))
    assert status == 0, error
    assert found["kick_cm_mv"] == pytest.approx(-0.3, rel=1e-3)
    assert found["kick_diff_uv"] == pytest.approx(-20, rel=1e-2)


@pytest.mark.parametrize("scales, smallest", [((0.9, 1.1), 369), ((1.1, 0.9), 369)])
def test_smallest_input_in_both_orders(tmp_path, scales, smallest):
    status, found, error = run(tmp_path / "w.txt", scales=scales)
    assert status == 0, error
    assert found["input_min_uv"] == pytest.approx(smallest, rel=1e-3)


@pytest.mark.parametrize("wrong", [(1, 3), (2, 3), (4, 3)])
def test_wrong_window_decision(tmp_path, wrong):
    status, found, error = run(tmp_path / "w.txt", wrong=[wrong])
    assert status == 0, error
    assert found["decide_ok"] == 0
    assert found["window_ok"] == 0
    assert found["handover_ok"] == 1


@pytest.mark.parametrize("wrong", [(3, 5), (4, 5)])
def test_wrong_decision_after_handover(tmp_path, wrong):
    status, found, error = run(tmp_path / "w.txt", wrong=[wrong])
    assert status == 0, error
    assert found["decide_ok"] == 0
    assert found["window_ok"] == 1
    assert found["handover_ok"] == 0


def test_handover_at_4_judges_cycle_4_boosted(tmp_path):
    status, found, error = run(tmp_path / "w.txt", handover=4, wrong=[(1, 4)])
    assert status == 0, error
    assert found["window_ok"] == 1
    assert found["handover_ok"] == 0


def test_undecided_trial_0_is_not_judged(tmp_path):
    status, found, error = run(tmp_path / "w.txt", wrong=[(0, 3), (0, 4), (0, 5)])
    assert status == 0, error
    assert found["decide_ok"] == 1


def test_gap_between_wbias_and_boost_fails(tmp_path):
    status, found, _ = run(tmp_path / "w.txt", boost_late=10e-9)
    assert status != 0
    assert not found


def test_missing_trial_fails(tmp_path):
    status, found, _ = run(tmp_path / "w.txt", trials=4)
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("window.py", ["--record", bad], vdd=VDD)
    assert status != 0
    assert not found
