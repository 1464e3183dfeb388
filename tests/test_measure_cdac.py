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

LEVELS = (0.05, 0.25, 0.45, 0.65, 0.85)
HELD = (0.3, 0.25, 0.2, 0.15, 0.1)
LAGS = (4.0, 4.5, 5.5, 6.5, 6.0)
SLOPE = 0.45e6


def frames(time, held, lags, slope):
    """Input and held top-plate difference of the fifteen samples from cycle
    256, each level held twice and then ramped through, each read 7.5 cycles
    into its eight-cycle frame; the difference is nan outside the reading
    windows."""
    vin = np.full_like(time, 0.9)
    diff = np.full_like(time, np.nan)
    for index, level in enumerate(LEVELS):
        for frame in range(3):
            start = (256 + 8 * (3 * index + frame)) * T
            inside = (time >= start - T) & (time < start + 7 * T)
            sampled = start + 5.5 * T
            if frame < 2:
                vin[inside] = level
                # a first sample after a step is off, which the script must not read
                value = level + (held[index] if frame == 1 else 5.0) * 0.9 / 1024
            else:
                vin[inside] = level + slope * (time[inside] - sampled)
                value = level + held[index] * 0.9 / 1024 - slope * lags[index] * 1e-9
            reading = (time >= start + 7 * T) & (time < start + 8 * T)
            diff[reading] = -GAIN * value
    return vin, diff


def record(path, vcm_up=0.040, vcm_down=0.025, stop=23.5e-6, kick_diff=-30e-6, kick_cm=KICK_CM,
           held_errors=HELD, lags=LAGS, slope=SLOPE):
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
    diff += 31 * VOLTS_PER_LSB * (time >= 59 * T)
    ref = np.full_like(time, 0.6)
    top = ref + diff

    # common-mode kick late in conversion B
    kicked = time >= 30 * T
    ref[kicked] += kick_cm - kick_diff / 2
    top[kicked] += kick_cm + kick_diff / 2

    # held samples from 16 us
    vin, levels = frames(time, held_errors, lags, slope)
    reading = ~np.isnan(levels)
    top[reading] = ref[reading] + levels[reading]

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
                               "v(xdut.vcm)": vcm, "i(Vref)": current, "v(vin_src)": vin})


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
    names = ("0v05", "0v25", "0v45", "0v65", "0v85")
    assert [found[f"held_err_lsb_{name}"] for name in names] == pytest.approx(HELD, abs=1e-3)
    assert found["held_spread_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert found["held_bow_lsb"] == pytest.approx(0, abs=1e-3)
    assert [found[f"lag_ns_{name}"] for name in names] == pytest.approx(LAGS, abs=1e-3)
    assert found["lag_spread_ns"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_bow_keeps_its_sign(tmp_path, sign):
    # the middle 0.8 LSB from the chord through the ends
    held = [0, sign * 0.6, sign * 0.8, sign * 0.6, 0]
    status, found, error = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", held_errors=held)])
    assert status == 0, error
    assert found["held_bow_lsb"] == pytest.approx(sign * 0.8, abs=1e-3)
    assert found["held_spread_lsb"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("lags", [LAGS, LAGS[::-1]])
def test_lag_spread_in_either_order(tmp_path, lags):
    status, found, error = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", lags=lags)])
    assert status == 0, error
    assert found["lag_spread_ns"] == pytest.approx(2.5, abs=1e-3)
    assert found["lag_ns_0v05"] == pytest.approx(lags[0], abs=1e-3)


def test_flat_ramps_fail(tmp_path):
    status, found, _ = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", slope=0.0)])
    assert status != 0
    assert not found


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


@pytest.mark.parametrize("stop", [12e-6, 23e-6])
def test_short_record_fails(tmp_path, stop):
    # the last ramp is read at 23.47 us
    status, found, _ = run_script("cdac.py", ["--record", record(tmp_path / "cdac.txt", stop=stop)])
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(bad):
    status, found, _ = run_script("cdac.py", ["--record", bad])
    assert status != 0
    assert not found
