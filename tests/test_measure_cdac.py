# ==========================================================================
# test_measure_cdac.py    DAC bench figures on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

T = 62.5e-9
GAIN = 0.5
VOLTS_PER_LSB = GAIN * 0.9 / 1024


KICK_CM = 0.45e-3


def record(path, vcm_up=0.040, vcm_down=0.025, stop=16e-6, kick_diff=-30e-6, kick_cm=KICK_CM):
    time = np.arange(0, stop + 1e-12, 5e-9)

    # top-plate drift and window steps
    low_rate = 0.05 * VOLTS_PER_LSB / (13 * T)
    high_rate = -0.2 * VOLTS_PER_LSB / (13 * T)
    diff = low_rate * (np.clip(time, 3 * T, 16 * T) - 3 * T)
    diff += 0.02 * (time >= 4 * T)
    diff += high_rate * (np.clip(time, 35 * T, 48 * T) - 35 * T)
    diff += 0.02 * (time >= 36 * T)
    held = high_rate * 12.1 * T + 0.02
    diff += (0.3 * VOLTS_PER_LSB - held) * (time >= 50 * T)
    diff += 32 * VOLTS_PER_LSB * (time >= 59 * T)
    ref = np.full_like(time, 0.6)
    top = ref + diff

    # common-mode kick late in conversion B
    kicked = time >= 30 * T
    ref[kicked] += kick_cm - kick_diff / 2
    top[kicked] += kick_cm + kick_diff / 2

    # excursions, one outside the window that sets the range
    top[np.isclose(time, 1.5e-6)] = 0.2
    top[np.isclose(time, 3.2e-6)] = 1.1
    top[np.isclose(time, 5e-6)] = 0.1

    # vcm after the step and at wake
    vcm = np.full_like(time, 0.6)
    vcm[np.isclose(time, 2.05e-6)] = 0.6 + vcm_up
    vcm[np.isclose(time, 2.10e-6)] = 0.6 - vcm_down
    vcm[(time > 10e-6) & (time < 11e-6)] = 0.603

    current = np.where(time < 3.5e-6, -8e-6, -0.05e-6)
    return write_record(path, {"time": time, "v(top)": top, "v(ref)": ref,
                               "v(xdut.vcm)": vcm, "i(Vref)": current})


def test_known_record(tmp_path):
    status, found, error = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt")])
    assert status == 0, error
    assert found["gain_top"] == pytest.approx(GAIN, rel=1e-3)
    assert found["charge_lost_lsb_low"] == pytest.approx(0.05, rel=1e-2)
    assert found["charge_lost_lsb_high"] == pytest.approx(0.2, rel=1e-2)
    assert found["sample_err_lsb"] == pytest.approx(0.3, rel=1e-2)
    assert found["kick_diff_uv"] == pytest.approx(-30, rel=1e-3)
    assert found["kick_cm_uv"] == pytest.approx(450, rel=1e-3)
    assert found["vcm_droop_mv"] == pytest.approx(40, rel=1e-3)
    assert found["vcm_wake_mv"] == pytest.approx(3, rel=1e-3)
    assert found["vcm_v"] == pytest.approx(0.6)
    assert found["iref_conv_ua"] == pytest.approx(8, rel=1e-3)
    assert found["iref_pd_ua"] == pytest.approx(0.05, rel=1e-3)
    assert found["top_min_v"] == pytest.approx(0.2)
    assert found["top_max_v"] == pytest.approx(1.1)


@pytest.mark.parametrize("up, down", [(0.040, 0.025), (0.025, 0.040)])
def test_droop_takes_the_larger_side(tmp_path, up, down):
    status, found, error = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", up, down)])
    assert status == 0, error
    assert found["vcm_droop_mv"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("kick", [25e-6, -25e-6])
def test_kick_keeps_its_sign(tmp_path, kick):
    status, found, error = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", kick_diff=kick)])
    assert status == 0, error
    assert found["kick_diff_uv"] == pytest.approx(kick * 1e6, rel=1e-3)


def test_missing_kick_fails(tmp_path):
    status, found, _ = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", kick_diff=0, kick_cm=0)])
    assert status != 0
    assert not found


def test_short_record_fails(tmp_path):
    status, found, _ = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", stop=12e-6)])
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("cdac.py", ["--record", bad])
    assert status != 0
    assert not found
