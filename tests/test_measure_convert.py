# ==========================================================================
# test_measure_convert.py    Step sequence post script
# ==========================================================================
import numpy as np
import pytest

import records
from records import Case, Conversion, LSB

# codes and paths of the bench sequence
STEPS = [(967, "full"), (975, "delta"), (970, "delta"), (56, "fallback"), (50, "delta"),
         (967, "fallback"), (980, "delta"), (512, "fallback"), (520, "delta")]


def sequence(changes=None):
    """The bench sequence at code centres; changes maps an index to fields."""
    changes = changes or {}
    conversions = []
    for index, (code, path) in enumerate(STEPS):
        fields = {"code": code, "path": path}
        fields.update(changes.get(index, {}))
        conversions.append(Conversion(**fields))
    return conversions


def offsets(errors):
    """Codes moved by errors, inputs left at the code centres."""
    return sequence({index: {"code": STEPS[index][0] + error, "vin": records.centre(STEPS[index][0])}
                     for index, error in errors.items()})


def residual(errors):
    listed = [errors.get(index, 0) for index in range(len(STEPS))]
    return np.max(np.abs(records.residuals([code for code, _ in STEPS], listed)))


def case(conversions, count=9, **fields):
    return Case(conversions, ("--conversions", count), {"in_flight": True}, **fields)


GAIN = {index: round(0.996 * code + 2.5) - code for index, (code, _) in enumerate(STEPS)}
HALF = {index: {"vin": records.centre(code) + 0.5 * LSB}
        for index, (code, _) in enumerate(STEPS) if index % 3 == 1}

CASES = {
    "clean": Case(sequence({3: {"top_low": 0.142}, 6: {"top_high": 0.959}}),
                  ("--conversions", 9), {"in_flight": True, "early": (-0.2, 1.3)}),
    "first +2": case(offsets({0: 2})),
    "mid-scale +2": case(offsets({7: 2})),
    "last +2": case(offsets({8: 2})),
    "half lsb": case(sequence(HALF)),
    "gain": case(offsets(GAIN)),
    "big first": case(offsets({0: 4, 8: -1})),
    "big last": case(offsets({0: -1, 8: 4})),
    "delta as fallback": case(sequence({2: {"path": "fallback"}})),
    "jump as delta": case(sequence({3: {"path": "delta"}})),
    "abandoned": case(sequence({4: {"valid": False}})),
    "one missing": case(sequence(), count=10),
    "one extra": case(sequence(), count=8),
    "record option": case(sequence(), option=True),
    "equal inputs": case([Conversion(600), Conversion(600, "delta"), Conversion(600, "delta")],
                         count=3),
    "no vref": case(sequence(), vref=None),
    **records.bad_cases(sequence(), "v(xadc.top)", arguments=("--conversions", 9)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("convert.py", "convert.txt", CASES, tmp_path_factory.mktemp("convert"))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_clean_sequence(runs):
    figures = records.figures(runs["clean"])
    assert figures["failures"] == 0
    assert figures["max_err_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["top_min_v"] == pytest.approx(0.142, abs=1e-6)
    assert figures["top_max_v"] == pytest.approx(0.959, abs=1e-6)


@pytest.mark.parametrize("name, index", [("first +2", 0), ("mid-scale +2", 7), ("last +2", 8)])
def test_code_two_lsb_off_fails(runs, name, index):
    figures = records.figures(runs[name])
    assert figures["failures"] == 1
    assert figures["max_err_lsb"] == pytest.approx(residual({index: 2}), abs=2e-3)


def test_half_lsb_passes(runs):
    figures = records.figures(runs["half lsb"])
    assert figures["failures"] == 0
    assert 0.3 < figures["max_err_lsb"] < 0.6


def test_gain_and_offset_removed(runs):
    assert max(abs(error) for error in GAIN.values()) == 2
    figures = records.figures(runs["gain"])
    assert figures["failures"] == 0
    assert figures["max_err_lsb"] <= 0.5


def test_worst_error_either_order(runs):
    first = records.figures(runs["big first"])
    last = records.figures(runs["big last"])
    assert first["max_err_lsb"] == pytest.approx(residual({0: 4, 8: -1}), abs=2e-3)
    assert last["max_err_lsb"] == pytest.approx(residual({0: -1, 8: 4}), abs=2e-3)
    assert min(first["max_err_lsb"], last["max_err_lsb"]) > 2


# --------------------------------------------------------------------------
# Paths and counts
# --------------------------------------------------------------------------

def test_delta_step_taken_as_fallback(runs):
    figures = records.figures(runs["delta as fallback"])
    assert figures["failures"] == 1
    assert figures["max_err_lsb"] == pytest.approx(0, abs=1e-3)


def test_jump_taken_as_delta(runs):
    assert records.figures(runs["jump as delta"])["failures"] == 1


@pytest.mark.parametrize("name", ["abandoned", "one missing", "one extra"])
def test_one_conversion_lost_or_extra(runs, name):
    assert records.figures(runs[name])["failures"] == 1


def test_record_option(runs):
    assert records.figures(runs["record option"])["failures"] == 0


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing", "garbled", "column", "truncated",
                                  "equal inputs", "no vref"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
