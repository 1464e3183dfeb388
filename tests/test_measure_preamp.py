# ==========================================================================
# test_measure_preamp.py    Pre-amplifier figures on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

VDD = 1.08
CYCLE = 62.5e-9
RECOVERY_READS = [186e-9, 249e-9, 374e-9, 436e-9]
LADDER = [25, 50, 100, 200, 400, 800]


def ladder_reads():
    """(level in uV, sign, read time) in bench order: -level after +0.5 V,
    then +level after -0.5 V."""
    reads = []
    for index, level in enumerate(LADDER):
        for half, sign in enumerate((-1, 1)):
            step = 10 + 4 * index + 2 * half
            reads.append((level, sign, (step + 1) * CYCLE + 61.5e-9))
    return reads


def record(path, q_levels=(1, 0, 0, 1), wrong=(), pulses=True, stop=3.5e-6):
    """wrong holds (level, sign) pairs of the ladder decided the wrong way."""
    time = np.arange(0, stop + 1e-15, 0.05e-9)

    # latch output held over each read
    q = np.zeros_like(time)
    reads = list(zip(RECOVERY_READS, q_levels))
    reads += [(at, (sign > 0) != ((level, sign) in wrong)) for level, sign, at in ladder_reads()]
    for at, high in reads:
        q[(time > at - 20e-9) & (time < at + 0.5e-9)] = VDD * high

    # equalize pulses, the first one short
    eq = np.zeros_like(time)
    if pulses:
        eq[(time > 0.8e-9) & (time < 3.8e-9)] = VDD
        for edge in np.arange(CYCLE, 2312e-9, CYCLE):
            eq[(time > edge + 0.8e-9) & (time < edge + 7.2e-9)] = VDD

    outp = np.full_like(time, 0.37)
    outm = np.full_like(time, 0.34)
    current = np.select([time < 2125e-9, time < 2312.5e-9, time < 2625e-9],
                        [-26.7e-6, -9.3e-6, -0.21e-6], -48e-9)
    return write_record(path, {"time": time, "v(q)": q, "v(outp)": outp, "v(outm)": outm,
                               "v(xpre.eq)": eq, "i(vpa)": current})


def run(path, **options):
    return run_script("preamp.py", ["--record", record(path, **options)], vdd=VDD)


def test_known_record(tmp_path):
    status, found, error = run(tmp_path / "p.txt")
    assert status == 0, error
    assert found["recovery_ok"] == 1
    assert found["recovery_level_uv"] == pytest.approx(25)
    assert found["gain_int"] == pytest.approx(30, rel=1e-3)
    assert found["out_cm_v"] == pytest.approx(0.355, rel=1e-3)
    assert found["eq_width_ns"] == pytest.approx(6.4, abs=0.06)
    assert found["i_boost_ua"] == pytest.approx(26.7, rel=1e-3)
    assert found["i_window_ua"] == pytest.approx(9.3, rel=1e-3)
    assert found["i_low_ua"] == pytest.approx(0.21, rel=1e-3)
    assert found["i_off_na"] == pytest.approx(48, rel=1e-3)


@pytest.mark.parametrize("levels", [(1, 1, 0, 1), (1, 0, 1, 1), (0, 0, 0, 1), (1, 0, 0, 0)])
def test_any_wrong_decision_fails_recovery(tmp_path, levels):
    status, found, error = run(tmp_path / "p.txt", q_levels=levels)
    assert status == 0, error
    assert found["recovery_ok"] == 0


@pytest.mark.parametrize("wrong, level", [
    ([(50, -1)], 100),
    ([(50, 1)], 100),
    ([(25, -1), (100, 1)], 200),
    ([(100, -1), (25, 1)], 200),
    ([(400, 1)], 800),
    ([(200, -1)], 400),
])
def test_recovery_level_above_the_largest_wrong(tmp_path, wrong, level):
    status, found, error = run(tmp_path / "p.txt", wrong=wrong)
    assert status == 0, error
    assert found["recovery_level_uv"] == pytest.approx(level)


@pytest.mark.parametrize("sign", [-1, 1])
def test_top_level_wrong_fails(tmp_path, sign):
    status, found, _ = run(tmp_path / "p.txt", wrong=[(800, sign)])
    assert status != 0
    assert not found


def test_missing_equalize_fails(tmp_path):
    status, found, _ = run(tmp_path / "p.txt", pulses=False)
    assert status != 0
    assert not found


def test_short_record_fails(tmp_path):
    status, found, _ = run(tmp_path / "p.txt", stop=3.2e-6)
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("preamp.py", ["--record", bad], vdd=VDD)
    assert status != 0
    assert not found
