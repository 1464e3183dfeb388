# ==========================================================================
# test_measure_delta.py    Delta against full codes on one ramp
# ==========================================================================
import pytest

import records
from records import Case, Conversion, PERIOD

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + records.BITS
RAMP = [600, 602, 604, 606, 608, 610]


def ramp(first=None, second=None, codes=RAMP):
    """Delta pass then full_only pass; each change maps an index to fields."""
    first, second = first or {}, second or {}
    conversions = []
    for index, code in enumerate(codes):
        fields = {"path": "full" if index == 0 else "delta"}
        fields.update(first.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    gap = conversions[-1]
    for index, code in enumerate(codes):
        fields = {"path": "full"}
        fields.update(second.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    records.place(conversions[:len(codes)])
    conversions[len(codes)].start = gap.start + 20 * PERIOD
    return conversions


def case(conversions, *arguments):
    return Case(conversions, arguments, names=NAMES)


CASES = {
    "matching": case(ramp()),
    "big first": case(ramp({1: {"code": RAMP[1] + 3}, 5: {"code": RAMP[5] - 1}})),
    "big last": case(ramp({1: {"code": RAMP[1] - 1}, 5: {"code": RAMP[5] + 3}})),
    "full pass off": case(ramp(second={3: {"code": RAMP[3] - 2}})),
    "first full off": case(ramp(second={0: {"code": RAMP[0] + 1}})),
    "fallback": case(ramp({3: {"path": "fallback"}})),
    "full": case(ramp({2: {"path": "full"}})),
    "two fallbacks": case(ramp({1: {"path": "fallback"}, 5: {"path": "fallback"}})),
    "four per pass": case(ramp(codes=RAMP[:4]), "--per-pass", 4),
    "delta first": case(ramp({0: {"path": "delta"}})),
    "delta in full pass": case(ramp(second={2: {"path": "delta"}})),
    "abandoned": case(ramp(second={4: {"valid": False}})),
    "count": case(ramp(), "--per-pass", 5),
    **records.bad_cases(ramp(), "v(d0)", names=NAMES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("delta.py", "delta.txt", CASES, tmp_path_factory.mktemp("delta"))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_matching_ramp(runs):
    assert records.figures(runs["matching"]) == {"max_diff_lsb": 0, "fallbacks": 0}


def test_worst_difference_either_order(runs):
    for name in ("big first", "big last"):
        assert records.figures(runs[name]) == {"max_diff_lsb": 3, "fallbacks": 0}, name


@pytest.mark.parametrize("name, diff", [("full pass off", 2), ("first full off", 1)])
def test_difference_in_full_pass(runs, name, diff):
    assert records.figures(runs[name])["max_diff_lsb"] == diff


@pytest.mark.parametrize("name, fallbacks", [("fallback", 1), ("full", 1), ("two fallbacks", 2)])
def test_fallbacks_counted(runs, name, fallbacks):
    assert records.figures(runs[name]) == {"max_diff_lsb": 0, "fallbacks": fallbacks}


def test_per_pass_option(runs):
    assert records.figures(runs["four per pass"]) == {"max_diff_lsb": 0, "fallbacks": 0}


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["delta first", "delta in full pass", "abandoned", "count",
                                  "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
