# ==========================================================================
# test_measure_edges.py    Window edge codes, delta against full
# ==========================================================================
import pytest

import records
from records import Case, Conversion, PERIOD

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + records.BITS
FIRST = [(592, "full"), (576, "delta"), (575, "fallback"), (592, "fallback"),
         (607, "delta"), (608, "fallback")]
SECOND = [576, 575, 607, 608]


def sequence(first=None, second=None):
    """Edge pass then full_only pass; each change maps an index to fields."""
    first, second = first or {}, second or {}
    conversions = []
    for index, (code, path) in enumerate(FIRST):
        fields = {"path": path}
        fields.update(first.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    for index, code in enumerate(SECOND):
        fields = {"path": "full"}
        fields.update(second.get(index, {}))
        conversions.append(Conversion(fields.pop("code", code), vin=records.centre(code), **fields))
    records.place(conversions[:len(FIRST)])
    conversions[len(FIRST)].start = conversions[len(FIRST) - 1].start + 20 * PERIOD
    return conversions


def case(conversions):
    return Case(conversions, names=NAMES)


CASES = {
    "matching": case(sequence()),
    # a window decision off by the noise: the LSB search ends at the edge code
    "low edge let in": case(sequence({2: {"code": 576, "path": "delta"}, 3: {"path": "delta"}})),
    "low inside two off": case(sequence({1: {"code": 578}}, {3: {"code": 609}})),
    "high outside two off": case(sequence({1: {"code": 577}}, {3: {"code": 611}})),
    "high edge sent back": case(sequence({4: {"path": "fallback"}})),
    "anchor off": case(sequence({0: {"code": 596}})),
    "delta first": case(sequence({0: {"path": "delta"}})),
    "delta in full pass": case(sequence(second={1: {"path": "delta"}})),
    "abandoned": case(sequence(second={2: {"valid": False}})),
    "short": case(sequence()[:-1]),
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
    assert records.figures(runs["low edge let in"]) == {"max_diff_lsb": 1, "path_misses": 1}


def test_worst_difference_either_order(runs):
    assert records.figures(runs["low inside two off"])["max_diff_lsb"] == 2
    assert records.figures(runs["high outside two off"])["max_diff_lsb"] == 3


def test_path_counted(runs):
    assert records.figures(runs["high edge sent back"]) == {"max_diff_lsb": 0, "path_misses": 1}


def test_anchor_not_compared(runs):
    assert records.figures(runs["anchor off"])["max_diff_lsb"] == 0


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["delta first", "delta in full pass", "abandoned", "short",
                                  "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
