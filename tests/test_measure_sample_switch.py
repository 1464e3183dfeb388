# ==========================================================================
# test_measure_sample_switch.py    Switch figures on made-up records
# ==========================================================================
import numpy as np
import pytest

from conftest import BAD_RECORDS, run_script, write_record

LSB = 0.9 / 1024
LEVELS = (0.05, 0.25, 0.45, 0.65, 0.85)
SLOPE = 0.45e6
SAMPLE = 300e-9


def ron_record(path, rising=True, top=0.9):
    sweep = np.arange(0, top + 1e-9, 0.01)
    resistance = 300 + 1000 * sweep if rising else 1200 - 1000 * sweep
    inside = sweep - 1e-3
    return write_record(path, {"v-sweep": sweep, "v(dc_in)": inside,
                               "v(dc_vs)": inside - 1e-6 * resistance}, scale="v-sweep")


def track_record(path, stop=360e-9, held=(-2, 1, 3, 1, -2), lags=(3.0, 3.2, 4.0, 3.5, 3.1),
                 slope=SLOPE, charge=1.0e-12):
    """held in LSB after the switch opens at 331 ns, lags in ns behind each
    ramp, and charge drawn from the driver's supply between 50 and 250 ns."""
    time = np.arange(0, stop + 1e-15, 0.1e-9)
    slow = 0.45 + 0.4 * np.sin(2 * np.pi * 12.7e3 * (time - SAMPLE))
    fast = 0.45 + 0.4 * np.sin(2 * np.pi * 487e3 * (time - SAMPLE))
    columns = {"time": time, "v(slow_src)": slow, "v(slow_vs)": slow - 0.5 * LSB,
               "v(fast_src)": fast, "v(fast_vs)": fast + 3 * LSB,
               "i(Vde)": np.where((time > 50e-9) & (time < 250e-9), -charge / 200e-9, 0.0)}
    for index, level in enumerate(LEVELS):
        opened = time > 331e-9
        columns[f"v(h{index + 1}_vs)"] = level + opened * held[index] * LSB
    for index, level in enumerate(LEVELS):
        ramp = level + slope * (time - SAMPLE)
        columns[f"v(r{index + 1}_src)"] = ramp
        columns[f"v(r{index + 1}_vs)"] = ramp - slope * lags[index] * 1e-9
    return write_record(path, columns)


def load_file(path, text="c_in_open 3.0e-13\nc_in_closed 8.5e-13\n"):
    path.write_text(text)
    return path


def arguments(tmp_path, **options):
    return ["--ron", ron_record(tmp_path / "ron.txt"), "--track", track_record(tmp_path / "track.txt", **options),
            "--load", load_file(tmp_path / "load.txt")]


@pytest.mark.parametrize("rising", [True, False])
def test_known_records(tmp_path, rising):
    status, found, error = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt", rising),
        "--track", track_record(tmp_path / "track.txt"),
        "--load", load_file(tmp_path / "load.txt")], vdd=1.2)
    assert status == 0, error
    assert found["ron_max_ohm"] == pytest.approx(1200, rel=1e-3)
    assert found["ron_min_ohm"] == pytest.approx(300, rel=1e-3)
    assert found["track_signed_lsb_slow"] == pytest.approx(-0.5, rel=1e-3)
    assert found["track_signed_lsb_fast"] == pytest.approx(3, rel=1e-3)
    assert found["track_err_lsb_slow"] == pytest.approx(0.5, rel=1e-3)
    assert found["track_err_lsb_fast"] == pytest.approx(3, rel=1e-3)
    assert [found[f"held_err_lsb_{name}"] for name in ("0v05", "0v25", "0v45", "0v65", "0v85")] == pytest.approx(
        [-2, 1, 3, 1, -2], abs=1e-3)
    assert found["held_spread_lsb"] == pytest.approx(5, abs=1e-3)
    assert [found[f"lag_ns_{name}"] for name in ("0v05", "0v25", "0v45", "0v65", "0v85")] == pytest.approx(
        [3.0, 3.2, 4.0, 3.5, 3.1], abs=1e-3)
    assert found["lag_spread_ns"] == pytest.approx(1.0, abs=1e-3)
    # 1 pC from 1.2 V
    assert found["drive_energy_pj"] == pytest.approx(1.2, rel=1e-2)
    assert found["c_in_open_ff"] == pytest.approx(300, rel=1e-6)
    assert found["c_in_closed_ff"] == pytest.approx(850, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_of_a_parabola(tmp_path, sign):
    # 10 LSB per V2 about mid-scale: 0.4 V from it the ends lie 1.6 LSB off the middle
    held = [sign * 10 * (level - 0.45) ** 2 for level in LEVELS]
    status, found, error = run_script("sample_switch.py", arguments(tmp_path, held=held))
    assert status == 0, error
    assert found["held_bow_lsb"] == pytest.approx(-sign * 1.6, rel=1e-3)
    assert found["held_spread_lsb"] == pytest.approx(1.6, rel=1e-3)


def test_straight_error_has_no_bow(tmp_path):
    held = [4 * level - 1 for level in LEVELS]
    status, found, error = run_script("sample_switch.py", arguments(tmp_path, held=held))
    assert status == 0, error
    assert found["held_bow_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lags", [(3.0, 3.2, 4.0, 3.5, 3.1), (4.0, 3.2, 3.0, 3.5, 3.1)])
def test_lag_spread_in_either_order(tmp_path, lags):
    status, found, error = run_script("sample_switch.py", arguments(tmp_path, lags=lags))
    assert status == 0, error
    assert found["lag_spread_ns"] == pytest.approx(1.0, abs=1e-3)


def test_falling_ramps_fail(tmp_path):
    status, found, _ = run_script("sample_switch.py", arguments(tmp_path, slope=-SLOPE))
    assert status != 0
    assert not found


def test_supply_that_returns_charge_fails(tmp_path):
    status, found, _ = run_script("sample_switch.py", arguments(tmp_path, charge=-1.0e-12))
    assert status != 0
    assert not found


def test_part_sweep_fails(tmp_path):
    status, found, _ = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt", top=0.5),
        "--track", track_record(tmp_path / "track.txt"), "--load", load_file(tmp_path / "load.txt")])
    assert status != 0
    assert not found


def test_short_track_fails(tmp_path):
    # the held copies are read at 355 ns
    status, found, _ = run_script("sample_switch.py", arguments(tmp_path, stop=350e-9))
    assert status != 0
    assert not found


@pytest.mark.parametrize("text", ["c_in_open 3.0e-13\n", "c_in_open 3.0e-13\nc_in_closed many\n",
                                  "c_in_open 9.0e-13\nc_in_closed 8.5e-13\n", ""])
def test_bad_load_fails(tmp_path, text):
    status, found, _ = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt"), "--track", track_record(tmp_path / "track.txt"),
        "--load", load_file(tmp_path / "load.txt", text)])
    assert status != 0
    assert not found


def test_missing_load_fails(tmp_path):
    status, found, _ = run_script("sample_switch.py", [
        "--ron", ron_record(tmp_path / "ron.txt"), "--track", track_record(tmp_path / "track.txt"),
        "--load", tmp_path / "no_such_load.txt"])
    assert status != 0
    assert not found


@pytest.mark.parametrize("bad", BAD_RECORDS, ids=lambda path: path.name)
def test_bad_record_fails(tmp_path, bad):
    good_ron = ron_record(tmp_path / "ron.txt")
    good_track = track_record(tmp_path / "track.txt")
    load = load_file(tmp_path / "load.txt")
    for pair in (["--ron", bad, "--track", good_track], ["--ron", good_ron, "--track", bad]):
        status, found, _ = run_script("sample_switch.py", pair + ["--load", load])
        assert status != 0
        assert not found
