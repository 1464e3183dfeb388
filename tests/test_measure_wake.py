# ==========================================================================
# test_measure_wake.py    Wake-up codes against a settled code
# ==========================================================================
import pytest

import records
from records import Case, Conversion, PERIOD

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + records.BITS
SETTLED = 700


def wake(first=SETTLED + 5, settled=SETTLED, after_reset=SETTLED, after_sleep=SETTLED,
         reset_path="full", sleep_path="delta"):
    """Two settled conversions, then two wakes after a pause each."""
    vin = records.centre(SETTLED)
    conversions = [Conversion(first, "full", vin=vin, start=4 * PERIOD),
                   Conversion(settled, "delta", vin=vin),
                   Conversion(after_reset, reset_path, vin=vin, start=60 * PERIOD),
                   Conversion(after_sleep, sleep_path, vin=vin, start=100 * PERIOD)]
    return conversions


def extra():
    return wake() + [Conversion(SETTLED, "delta", vin=records.centre(SETTLED))]


def abandoned():
    conversions = wake()
    conversions.insert(2, Conversion(SETTLED, vin=records.centre(SETTLED), valid=False,
                                     start=40 * PERIOD))
    return conversions


def case(conversions):
    return Case(conversions, names=NAMES)


CASES = {
    "settled": case(wake()),
    "big after reset": case(wake(after_reset=SETTLED + 3, after_sleep=SETTLED - 1)),
    "big after sleep": case(wake(after_reset=SETTLED + 1, after_sleep=SETTLED - 3)),
    "low code": case(wake(after_reset=SETTLED - 2)),
    "new reference": case(wake(first=SETTLED - 9, settled=SETTLED + 1)),
    "fallback": case(wake(sleep_path="fallback")),
    "full": case(wake(sleep_path="full")),
    "delta after reset": case(wake(reset_path="delta")),
    "extra": case(extra()),
    "abandoned": case(abandoned()),
    **records.bad_cases(wake(), "v(delta)", names=NAMES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("wake.py", "wake.txt", CASES, tmp_path_factory.mktemp("wake"))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_settled_wakes(runs):
    assert records.figures(runs["settled"]) == {"max_diff_lsb": 0, "delta_after_wake": 1}


@pytest.mark.parametrize("name, diff", [("big after reset", 3), ("big after sleep", 3),
                                        ("low code", 2), ("new reference", 1)])
def test_worst_difference(runs, name, diff):
    assert records.figures(runs[name])["max_diff_lsb"] == diff


@pytest.mark.parametrize("name", ["fallback", "full"])
def test_wake_without_delta(runs, name):
    assert records.figures(runs[name]) == {"max_diff_lsb": 0, "delta_after_wake": 0}


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["delta after reset", "extra", "abandoned",
                                  "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
