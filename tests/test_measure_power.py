# ==========================================================================
# test_measure_power.py    Supply power in full and delta mode
# ==========================================================================
import pytest

import records
from records import Case, Conversion

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)", "i(vdda)"] + records.BITS
CODE = 600

# supply current in A: steady level and an extra pulse over one of 16 cycles
FULL = (80e-6, 400e-6)
DELTA = (48e-6, 192e-6)


def mean(current):
    level, pulse = current
    return level + pulse / 16


def modes(full=FULL, delta=DELTA, count=5, first=(0.0, 0.0), scale=1.0):
    """count full_only conversions, then count delta conversions."""
    conversions = []
    for index in range(2 * count):
        path = "full" if index < count else "delta"
        level, pulse = full if path == "full" else delta
        if index in (0, count):
            level, pulse = first
        conversions.append(Conversion(CODE, path, current=scale * level, pulse=scale * pulse))
    return conversions


def abandoned():
    conversions = modes()
    conversions[2].valid = False
    return conversions


def case(conversions, vdd="1.2"):
    return Case(conversions, names=NAMES, vdd=vdd)


CASES = {
    "known": case(modes()),
    "double": case(modes(scale=2.0)),
    "low supply": case(modes(), vdd="1.08"),
    "swapped": case(modes(full=DELTA, delta=FULL)),
    "mode change": case(modes(first=(1e-3, 0.0))),
    "sinking": case(modes(scale=-1.0)),
    "too few": case(modes(count=2)),
    "no vdd": case(modes(), vdd=None),
    "vdd with unit": case(modes(), vdd="1.2 V"),
    "abandoned": case(abandoned()),
    **records.bad_cases(modes(), "i(vdda)", names=NAMES),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return records.run_cases("power.py", "power.txt", CASES, tmp_path_factory.mktemp("power"))


def microwatts(vdd, current):
    return vdd * mean(current) * 1e6


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_known_power(runs):
    figures = records.figures(runs["known"])
    assert figures["full_uw"] == pytest.approx(microwatts(1.2, FULL), rel=1e-4)
    assert figures["delta_uw"] == pytest.approx(microwatts(1.2, DELTA), rel=1e-4)
    assert figures["delta_ratio"] == pytest.approx(mean(DELTA) / mean(FULL), rel=1e-4)


def test_double_current_doubles_power(runs):
    single, double = records.figures(runs["known"]), records.figures(runs["double"])
    assert double["full_uw"] == pytest.approx(2 * single["full_uw"], rel=1e-5)
    assert double["delta_uw"] == pytest.approx(2 * single["delta_uw"], rel=1e-5)
    assert double["delta_ratio"] == pytest.approx(single["delta_ratio"], rel=1e-5)


def test_supply_voltage_scales(runs):
    figures = records.figures(runs["low supply"])
    assert figures["full_uw"] == pytest.approx(microwatts(1.08, FULL), rel=1e-4)


def test_modes_not_swapped(runs):
    figures = records.figures(runs["swapped"])
    assert figures["full_uw"] == pytest.approx(microwatts(1.2, DELTA), rel=1e-4)
    assert figures["delta_ratio"] == pytest.approx(mean(FULL) / mean(DELTA), rel=1e-4)


def test_first_conversion_of_each_mode_skipped(runs):
    figures = records.figures(runs["mode change"])
    assert figures["full_uw"] == pytest.approx(microwatts(1.2, FULL), rel=1e-4)
    assert figures["delta_uw"] == pytest.approx(microwatts(1.2, DELTA), rel=1e-4)


# --------------------------------------------------------------------------
# Refused runs
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sinking", "too few", "no vdd", "vdd with unit", "abandoned",
                                  "missing", "garbled", "column", "truncated"])
def test_refused(runs, name):
    assert records.failed(runs[name]), runs[name].stdout + runs[name].stderr
