# ==========================================================================
# test_measure_sample_switch.py    Switch figures on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

LSB = 0.9 / 1024


def ron_record(path, rising=True, top=0.9):
    sweep = np.arange(0, top + 1e-9, 0.01)
    resistance = 300 + 1000 * sweep if rising else 1200 - 1000 * sweep
    inside = sweep - 1e-3
    return write_record(path, {"v-sweep": sweep, "v(dc_in)": inside,
                               "v(dc_vs)": inside - 1e-6 * resistance}, scale="v-sweep")


def track_record(path, stop=360e-9):
    time = np.arange(0, stop + 1e-15, 0.1e-9)
    slow = 0.45 + 0.4 * np.sin(2 * np.pi * 12.7e3 * (time - 300e-9))
    fast = 0.45 + 0.4 * np.sin(2 * np.pi * 487e3 * (time - 300e-9))
    return write_record(path, {"time": time, "v(slow_src)": slow, "v(slow_vs)": slow - 0.5 * LSB,
                               "v(fast_src)": fast, "v(fast_vs)": fast + 3 * LSB})


@pytest.mark.parametrize("rising", [True, False])
def test_known_records(tmp_path, rising):
    status, found, error = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt", rising),
        "--track", track_record(tmp_path / "track.txt")])
    assert status == 0, error
    assert found["ron_max_ohm"] == pytest.approx(1200, rel=1e-3)
    assert found["ron_min_ohm"] == pytest.approx(300, rel=1e-3)
    assert found["track_signed_lsb_slow"] == pytest.approx(-0.5, rel=1e-3)
    assert found["track_signed_lsb_fast"] == pytest.approx(3, rel=1e-3)
    assert found["track_err_lsb_slow"] == pytest.approx(0.5, rel=1e-3)
    assert found["track_err_lsb_fast"] == pytest.approx(3, rel=1e-3)


def test_part_sweep_fails(tmp_path):
    status, found, _ = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt", top=0.5),
        "--track", track_record(tmp_path / "track.txt")])
    assert status != 0
    assert not found


def test_short_track_fails(tmp_path):
    status, found, _ = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt"),
        "--track", track_record(tmp_path / "track.txt", stop=250e-9)])
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(tmp_path, bad):
    good_ron = ron_record(tmp_path / "ron.txt")
    good_track = track_record(tmp_path / "track.txt")
    for arguments in (["--ron", bad, "--track", good_track], ["--ron", good_ron, "--track", bad]):
        status, found, _ = run_script("sample_switch.py", arguments)
        assert status != 0
        assert not found
