# ==========================================================================
# test_measure_dc.py    DC linearity post script
# ==========================================================================
import re

import numpy as np
import pytest

import records
from records import Case, Conversion

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + records.BITS
CODES = [56, 300, 511, 512, 700, 967]
# mid-scale inputs first and last, where the fit cannot absorb an error
SHUFFLED = [511, 56, 300, 700, 967, 512]


def inputs(codes=CODES, errors=None, shift=None, changes=None):
    """Conversions of code centres, with code errors, input shifts or other fields."""
    errors, shift, changes = errors or {}, shift or {}, changes or {}
    return [Conversion(code + errors.get(index, 0),
                       vin=records.centre(code) + shift.get(index, 0.0) * records.LSB,
                       **changes.get(index, {}))
            for index, code in enumerate(codes)]


def case(conversions, count=6):
    return Case(conversions, ("--conversions", count), names=NAMES)


BOW = {index: round(6 * (1 - ((code - 512) / 512) ** 2)) for index, code in enumerate(CODES)}
GAIN = {index: round(1.03 * code - 7) - code for index, code in enumerate(CODES)}

CASES = {
    "ideal": case(inputs()),
    "gain": case(inputs(errors=GAIN)),
    "bow": case(inputs(errors=BOW)),
    "big first": case(inputs(SHUFFLED, {0: 3, 5: -1})),
    "big last": case(inputs(SHUFFLED, {0: -1, 5: 3})),
    "low code": case(inputs(errors={3: -2})),
    "half lsb": case(inputs(shift={2: 0.5})),
    "too few": case(inputs(), count=7),
    "too many": case(inputs(), count=5),
    "abandoned": case(inputs(changes={2: {"valid": False}}), count=5),
    "delta": case(inputs(changes={4: {"path": "delta"}})),
    "fallback": case(inputs(changes={4: {"path": "fallback"}})),
    "equal inputs": case([Conversion(600) for _ in range(6)]),
    **records.bad_cases(inputs(), "v(vin)", arguments=("--conversions", 6), names=NAMES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("dc.py", "dc.txt", CASES, tmp_path_factory.mktemp("dc"))


def worst(codes, errors):
    listed = [errors.get(index, 0) for index in range(len(codes))]
    return np.max(np.abs(records.residuals(codes, listed)))


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_ideal_codes(runs):
    assert records.figures(runs["ideal"])["max_err_lsb"] == pytest.approx(0, abs=1e-3)


def test_gain_and_offset_removed(runs):
    assert max(abs(error) for error in GAIN.values()) > 20
    assert records.figures(runs["gain"])["max_err_lsb"] <= 0.5


def test_bow_stays(runs):
    figure = records.figures(runs["bow"])["max_err_lsb"]
    assert figure == pytest.approx(worst(CODES, BOW), abs=2e-3)
    assert figure > 1


def test_worst_error_either_order(runs):
    first = records.figures(runs["big first"])["max_err_lsb"]
    last = records.figures(runs["big last"])["max_err_lsb"]
    assert first == pytest.approx(worst(SHUFFLED, {0: 3, 5: -1}), abs=2e-3)
    assert last == pytest.approx(worst(SHUFFLED, {0: -1, 5: 3}), abs=2e-3)
    assert min(first, last) > 2


def test_error_sign(runs):
    printed = [float(value) for value in
               re.findall(r"error ([-+][0-9.]+) LSB", runs["low code"].stdout)]
    expected = records.residuals(CODES, [0, 0, 0, -2, 0, 0])
    assert printed == pytest.approx(expected, abs=0.006)
    assert printed[3] < -1


def test_input_half_lsb_off(runs):
    assert 0.3 < records.figures(runs["half lsb"])["max_err_lsb"] < 0.6


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["too few", "too many", "abandoned", "delta", "fallback",
                                  "equal inputs", "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
