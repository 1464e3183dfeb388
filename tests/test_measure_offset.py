# ==========================================================================
# test_measure_offset.py    Trip point from known binary searches
# ==========================================================================
import numpy as np
import pytest

from blockrecords import CASES, garble, run, write

PERIOD = 62.5e-9
STROBE = 31.75e-9


def search_record(name, trip, cycles=12, first=9e-3, wrong=None):
    """A binary search around a comparator that trips at trip volts.

    The input moves 45 ns into each cycle and q changes 3 ns after each
    strobe. The q recorded in cycle wrong, if given, is inverted while the
    search goes on as it should, so that it contradicts its neighbours."""
    time = np.arange(0, cycles * PERIOD, 0.1e-9)
    top = np.full_like(time, 0.6)
    result = np.zeros_like(time)
    level, step = 0.0, first
    for cycle in range(cycles):
        start = cycle * PERIOD
        top[(time >= start - PERIOD + 45e-9) & (time < start + 45e-9)] = 0.6 + level
        one = level > trip
        shown = one != (cycle == wrong)
        result[time >= start + STROBE + 3e-9] = 1.2 if shown else 0.0
        level += -step if one else step
        step /= 2
    phase = (time - STROBE) % PERIOD
    strobe = np.where(phase < 29.25e-9, 1.2, 0.0)
    strobe[time < STROBE] = 0
    return write(name, ("time", time),
                 {"v(top)": top, "v(ref)": np.full_like(time, 0.6), "v(strobe)": strobe, "v(q)": result})


@pytest.mark.parametrize("trip", [1.234e-3, -2.5e-3])
def test_known_trip(trip):
    path = search_record(f"offset_{'positive' if trip > 0 else 'negative'}.txt", trip)
    figures, code = run("offset.py", "--record", path)
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(trip * 1e3, abs=5e-3)
    assert figures["bracket_uv"] < 10


def test_outside_search_fails():
    path = search_record("offset_outside.txt", 30e-3)
    assert run("offset.py", "--record", path)[1] != 0


def test_short_search_fails():
    # six decisions leave a bracket of 560 uV
    path = search_record("offset_short.txt", 1.234e-3, cycles=6)
    assert run("offset.py", "--record", path)[1] != 0
    assert run("offset.py", "--record", path, "--tolerance-uv", 1000)[1] == 0


def test_disagreeing_decision_fails():
    path = search_record("offset_wrong.txt", 1.234e-3, wrong=3)
    assert run("offset.py", "--record", path)[1] != 0


def test_bad_records_fail():
    good = search_record("offset_good.txt", 1e-3)
    assert run("offset.py", "--record", CASES / "offset_missing.txt")[1] != 0
    assert run("offset.py", "--record", garble("offset_garbled.txt", good))[1] != 0
