# ==========================================================================
# test_make_cdac.py    DAC generator, its hold sizes and its output
# ==========================================================================
import importlib.util
import re

import pytest

from conftest import ROOT


@pytest.fixture
def make_cdac():
    spec = importlib.util.spec_from_file_location("make_cdac", ROOT / "scripts" / "make_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plates(netlist, node):
    found = re.findall(rf"^XC\S+ {node} (\S+) cap_cmim w=([\d.]+)u l=([\d.]+)u$", netlist, re.MULTILINE)
    return [(bottom, float(width), float(length)) for bottom, width, length in found]


def test_committed_netlist_is_generated(make_cdac):
    assert (ROOT / "spice" / "cdac.sp").read_text() == make_cdac.build()


def test_top_plate_by_hand(make_cdac):
    unit = 1.5 * 1.3 * 1.3 + 0.04 * 4 * 1.3
    plate = 1.5 * 21.6 * 21.6 + 0.04 * 4 * 21.6
    assert make_cdac.top_plate_ff() == pytest.approx(1055 * unit + 4 * plate + 30 + 39.6, abs=0.01)


def test_holds_equal(make_cdac):
    netlist = make_cdac.build()
    top = sum(make_cdac.mim_ff(width, length) for _, width, length in plates(netlist, "top"))
    ref = sum(make_cdac.mim_ff(width, length) for _, width, length in plates(netlist, "ref"))
    assert len(plates(netlist, "top")) == 1023 + 1 + 31 + 4
    assert all(bottom == "vss" for bottom, _, _ in plates(netlist, "ref"))
    assert ref + 10 + 40.5 == pytest.approx(top + 30 + 39.6, abs=2)


def test_reset_switches_equal(make_cdac):
    netlist = make_cdac.build()
    for kind in ("n", "p"):
        top = re.search(rf"^XMRSTtop{kind} top \S+ vcm \S+ (.*)$", netlist, re.MULTILINE).group(1)
        ref = re.search(rf"^XMRSTref{kind} ref \S+ vcm \S+ (.*)$", netlist, re.MULTILINE).group(1)
        assert top == ref


def test_impossible_hold_fails(make_cdac):
    make_cdac.COMPARATOR_REF_FF = 6000
    with pytest.raises(ValueError):
        make_cdac.build()


def test_wrong_unit_count_fails(make_cdac):
    make_cdac.BIT_WEIGHTS = [512, 256, 128, 64, 32, 16, 8, 4, 2, 2]
    with pytest.raises(ValueError):
        make_cdac.build()
