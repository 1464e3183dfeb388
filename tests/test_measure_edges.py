# ==========================================================================
# test_measure_edges.py    Window edge codes, delta against full
# ==========================================================================
import sys

import pytest

import records
from records import Case, Conversion, PERIOD

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + records.BITS
FIRST = [(592, "full"), (577, "delta"), (576, "fallback"), (606, "delta"), (607, "fallback")]
SECOND = [577, 576, 606, 607]

# offset part: anchor between the edge inputs, codes 574 and 609 outside the kept range
OWN_FIRST = [(595, "full"), (574, "fallback"), (595, "fallback"), (575, "fallback"),
             (595, "fallback"), (609, "fallback"), (595, "fallback"), (610, "fallback")]
OWN_SECOND = [574, 575, 609, 610]
OWN = ("--first-pass", 8, "--edges", "1,3,5,7", "--own")


def sequence(first=None, second=None, first_pass=FIRST, second_pass=SECOND):
    """Edge pass then full_only pass; each change maps an index to fields."""
    first, second = first or {}, second or {}
    conversions = []
    for index, (code, path) in enumerate(first_pass):
        fields = {"path": path}
        fields.update(first.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    for index, code in enumerate(second_pass):
        fields = {"path": "full"}
        fields.update(second.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    records.place(conversions[:len(first_pass)])
    conversions[len(first_pass)].start = conversions[len(first_pass) - 1].start + 20 * PERIOD
    return conversions


def own(first=None, second=None):
    return sequence(first, second, OWN_FIRST, OWN_SECOND)


def case(conversions, arguments=()):
    return Case(conversions, arguments=arguments, names=NAMES)


CASES = {
    "matching": case(sequence()),
    # a window decision off by the noise lets code 576 in, which the LSB
    # search still codes right
    "low edge let in": case(sequence({2: {"path": "delta"}})),
    "low inside two off": case(sequence({1: {"code": 579}}, {3: {"code": 608}})),
    "high outside two off": case(sequence({1: {"code": 578}}, {3: {"code": 610}})),
    "high edge sent back": case(sequence({3: {"path": "fallback"}})),
    "anchor off": case(sequence({0: {"code": 596}})),
    "delta first": case(sequence({0: {"path": "delta"}})),
    "delta in full pass": case(sequence(second={1: {"path": "delta"}})),
    "abandoned": case(sequence(second={2: {"valid": False}})),
    "short": case(sequence()[:-1]),
    "own matching": case(own(), OWN),
    # window offset of 2.5 LSB: the input of full code 574 gets 576
    "own low let in": case(own({1: {"code": 576, "path": "delta"}}), OWN),
    "own high let in": case(own({7: {"code": 607, "path": "delta"}}), OWN),
    "own anchor path": case(own({2: {"path": "delta"}}), OWN),
    "own edge outside pass": case(own(), ("--first-pass", 8, "--edges", "1,3,5,8", "--own")),
    "own garbled edges": case(own(), ("--first-pass", 8, "--edges", "1,x,5,7", "--own")),
    **records.bad_cases(sequence(), "v(d0)", names=NAMES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("edges.py", "edges.txt", CASES, tmp_path_factory.mktemp("edges"))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_matching_edges(runs):
    assert records.figures(runs["matching"]) == {"max_diff_lsb": 0, "path_misses": 0}


def test_wrong_window_decision(runs):
    assert records.figures(runs["low edge let in"]) == {"max_diff_lsb": 0, "path_misses": 1}


def test_worst_difference_either_order(runs):
    assert records.figures(runs["low inside two off"])["max_diff_lsb"] == 2
    assert records.figures(runs["high outside two off"])["max_diff_lsb"] == 3


def test_path_counted(runs):
    assert records.figures(runs["high edge sent back"]) == {"max_diff_lsb": 0, "path_misses": 1}


def test_anchor_not_compared(runs):
    assert records.figures(runs["anchor off"])["max_diff_lsb"] == 0


def test_own_codes(runs):
    assert records.figures(runs["own matching"]) == {"max_diff_lsb": 0, "path_misses": 0}
    assert records.figures(runs["own low let in"]) == {"max_diff_lsb": 2, "path_misses": 1}
    assert records.figures(runs["own high let in"]) == {"max_diff_lsb": 3, "path_misses": 1}


def test_own_codes_leave_anchors_unjudged(runs):
    assert records.figures(runs["own anchor path"]) == {"max_diff_lsb": 0, "path_misses": 0}


def test_own_path():
    sys.path.insert(0, str(records.MEASURE))
    import edges
    assert [edges.own_path(595, code) for code in (576, 577, 606, 607)] == [
        "fallback", "delta", "delta", "fallback"]


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["delta first", "delta in full pass", "abandoned", "short",
                                  "own edge outside pass", "own garbled edges",
                                  "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
