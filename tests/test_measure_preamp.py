# ==========================================================================
# test_measure_preamp.py    Pre-amplifier figures on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

VDD = 1.08


def record(path, q_levels=(1, 0, 0, 1), pulses=True, stop=1.6e-6):
    time = np.arange(0, stop + 1e-15, 0.05e-9)

    # latch output held over each decision window
    q = np.zeros_like(time)
    for (start, end), high in zip([(150e-9, 220e-9), (220e-9, 340e-9), (340e-9, 410e-9),
                                   (410e-9, 470e-9)], q_levels):
        q[(time >= start) & (time < end)] = VDD * high

    # equalize pulses, the first one short
    eq = np.zeros_like(time)
    if pulses:
        eq[(time > 0.8e-9) & (time < 3.8e-9)] = VDD
        for edge in np.arange(62.5e-9, 624e-9, 62.5e-9):
            eq[(time > edge + 0.8e-9) & (time < edge + 7.2e-9)] = VDD

    outp = np.full_like(time, 0.37)
    outm = np.full_like(time, 0.34)
    current = np.select([time < 624e-9, time < 750e-9], [-26.7e-6, -1.07e-6], -48e-9)
    return write_record(path, {"time": time, "v(q)": q, "v(outp)": outp, "v(outm)": outm,
                               "v(xpre.eq)": eq, "i(vpa)": current})


def test_known_record(tmp_path):
    status, found, error = run_script("preamp.py", ["--record", record(tmp_path / "p.txt")], vdd=VDD)
    assert status == 0, error
    assert found["recovery_ok"] == 1
    assert found["gain_int"] == pytest.approx(30, rel=1e-3)
    assert found["out_cm_v"] == pytest.approx(0.355, rel=1e-3)
    assert found["eq_width_ns"] == pytest.approx(6.4, abs=0.06)
    assert found["i_boost_ua"] == pytest.approx(26.7, rel=1e-3)
    assert found["i_low_ua"] == pytest.approx(1.07, rel=1e-3)
    assert found["i_off_na"] == pytest.approx(48, rel=1e-3)


@pytest.mark.parametrize("levels", [(1, 1, 0, 1), (1, 0, 1, 1), (0, 0, 0, 1), (1, 0, 0, 0)])
def test_any_wrong_decision_fails_recovery(tmp_path, levels):
    status, found, error = run_script("preamp.py", ["--record", record(tmp_path / "p.txt", levels)], vdd=VDD)
    assert status == 0, error
    assert found["recovery_ok"] == 0


def test_missing_equalize_fails(tmp_path):
    status, found, _ = run_script("preamp.py", ["--record", record(tmp_path / "p.txt", pulses=False)], vdd=VDD)
    assert status != 0
    assert not found


def test_short_record_fails(tmp_path):
    status, found, _ = run_script("preamp.py", ["--record", record(tmp_path / "p.txt", stop=1.2e-6)], vdd=VDD)
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("preamp.py", ["--record", bad], vdd=VDD)
    assert status != 0
    assert not found
