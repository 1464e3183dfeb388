# ==========================================================================
# test_measure_offset.py    Trip points from known binary searches
# ==========================================================================
import numpy as np
import pytest

from blockrecords import CASES, garble, run, write

PERIOD = 62.5e-9
STROBE = 31.75e-9

# one LSB at the comparator with the script's top-plate gain
LSB = 0.9 / 1024 * 0.473


def search_record(name, trip, trip_window=None, cycles=12, settle=1, window=9, first=9e-3, wrong=None):
    """A boosted binary search of cycles decisions around a comparator that
    trips at trip volts, settle cycles that move nothing, and a search of
    window decisions from where the first ended, with an eighth of the first
    step, around trip_window.

    The input moves 45 ns into each cycle and q changes 3 ns after each
    strobe. The q recorded in cycle wrong, if given, is inverted while the
    search goes on as it should, so that it contradicts its neighbours."""
    trip_window = trip if trip_window is None else trip_window
    total = cycles + settle + window
    time = np.arange(0, total * PERIOD, 0.1e-9)
    top = np.full_like(time, 0.6)
    result = np.zeros_like(time)
    level = 0.0
    for cycle in range(total):
        if cycle < cycles:
            target, step = trip, first / 2 ** cycle
        elif cycle < cycles + settle:
            target, step = trip_window, 0.0
        else:
            target, step = trip_window, first / 8 / 2 ** (cycle - cycles - settle)
        start = cycle * PERIOD
        top[(time >= start - PERIOD + 45e-9) & (time < start + 45e-9)] = 0.6 + level
        one = level > target
        shown = one != (cycle == wrong)
        result[time >= start + STROBE + 3e-9] = 1.2 if shown else 0.0
        level += -step if one else step
    phase = (time - STROBE) % PERIOD
    strobe = np.where(phase < 29.25e-9, 1.2, 0.0)
    strobe[time < STROBE] = 0
    return write(name, ("time", time),
                 {"v(top)": top, "v(ref)": np.full_like(time, 0.6), "v(strobe)": strobe, "v(q)": result})


@pytest.mark.parametrize("trip,trip_window", [(1.234e-3, 1.734e-3), (-2.5e-3, -2.7e-3)])
def test_known_trips(trip, trip_window):
    path = search_record(f"offset_{'positive' if trip > 0 else 'negative'}.txt", trip, trip_window)
    figures, code = run("offset.py", "--record", path)
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(trip * 1e3, abs=5e-3)
    assert figures["vos_window_mv"] == pytest.approx(trip_window * 1e3, abs=5e-3)
    assert figures["vos_diff_mv"] == pytest.approx((trip_window - trip) * 1e3, abs=1e-2)
    assert figures["diff_lsb"] == pytest.approx(abs(trip_window - trip) / LSB, abs=0.03)
    assert figures["bracket_uv"] < 10


def test_searches_not_swapped():
    # a window trip point below the boosted one gives a negative difference
    path = search_record("offset_below.txt", 0.8e-3, 0.3e-3)
    figures, code = run("offset.py", "--record", path)
    assert code == 0
    assert figures["vos_diff_mv"] == pytest.approx(-0.5, abs=1e-2)
    assert figures["diff_lsb"] == pytest.approx(0.5e-3 / LSB, abs=0.03)


def test_gain_sets_the_lsb():
    path = search_record("offset_gain.txt", 0.0, 0.45e-3)
    figures, _ = run("offset.py", "--record", path, "--gain-top", 0.5)
    assert figures["diff_lsb"] == pytest.approx(0.45e-3 / (0.9 / 1024 * 0.5), abs=0.03)
    assert run("offset.py", "--record", path, "--gain-top", 0)[1] != 0


def test_outside_search_fails():
    assert run("offset.py", "--record", search_record("offset_outside.txt", 30e-3))[1] != 0
    assert run("offset.py", "--record", search_record("offset_outside_window.txt", 0.0, 3e-3))[1] != 0


def test_window_search_of_twelve_fails():
    # the window search of the bench before it was shortened
    path = search_record("offset_window_twelve.txt", 1.234e-3, window=12)
    assert run("offset.py", "--record", path)[1] != 0


def test_short_search_fails():
    # six decisions leave a bracket of 560 uV
    path = search_record("offset_short.txt", 1.234e-3, cycles=6)
    assert run("offset.py", "--record", path)[1] != 0


def test_missing_settling_cycle_fails():
    path = search_record("offset_no_settle.txt", 1.234e-3, settle=0)
    assert run("offset.py", "--record", path)[1] != 0


@pytest.mark.parametrize("wrong", [3, 17])
def test_disagreeing_decision_fails(wrong):
    path = search_record(f"offset_wrong_{wrong}.txt", 1.234e-3, wrong=wrong)
    assert run("offset.py", "--record", path)[1] != 0


def test_small_disagreement_is_the_comparator_memory():
    # decision 18, in the window search, lies 35 uV from the trip point,
    # within the 50 uV that a decision's trace of the one before may move it
    path = search_record("offset_memory.txt", 1.234e-3, 0.92e-3, wrong=18)
    figures, code = run("offset.py", "--record", path)
    assert code == 0
    assert figures["vos_window_mv"] == pytest.approx(0.92, abs=0.03)
    assert 20 < figures["disagree_uv"] < 50
    assert run("offset.py", "--record", path, "--memory-uv", 20)[1] != 0


def test_bad_records_fail():
    good = search_record("offset_good.txt", 1e-3)
    assert run("offset.py", "--record", CASES / "offset_missing.txt")[1] != 0
    assert run("offset.py", "--record", garble("offset_garbled.txt", good))[1] != 0
