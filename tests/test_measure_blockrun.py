# ==========================================================================
# test_measure_blockrun.py    Deck assembly, headers and logs
# ==========================================================================
import sys

import pytest

import records

sys.path.insert(0, str(records.MEASURE))
import blockrun  # noqa: E402

CASES = records.ROOT / "tests" / "cases" / "model"


def test_mismatch_header():
    text = (CASES / "header_ss_cold.spice").read_text()
    seeded = blockrun.mismatch_header(text, 4)
    assert seeded.count("mos_ss_mismatch") == 2
    assert "res_wcs_mismatch" in seeded and "cap_wcs_mismatch" in seeded
    assert "hbt_wcs_mismatch" not in seeded and "dio_ss_mismatch" not in seeded
    assert "seed=4 " in seeded and "seed=1" not in seeded


def test_mismatch_header_needs_every_library():
    text = (CASES / "header_ss_cold.spice").read_text()
    with pytest.raises(blockrun.RunError):
        blockrun.mismatch_header(blockrun.mismatch_header(text, 2), 3)
    with pytest.raises(blockrun.RunError):
        blockrun.mismatch_header(text.replace("seed=1 ", ""), 3)
    with pytest.raises(blockrun.RunError):
        blockrun.mismatch_header(text.replace("cap_wcs", "cap"), 3)


def test_assemble_drops_cells_and_inlines_frames():
    deck = blockrun.assemble(CASES / "deck.sp", CASES / "header_ss_cold.spice",
                             CASES / "cells.spice", root="/project")
    lines = deck.splitlines()
    assert lines[0] == "* test deck"
    assert lines[1] == f".include {CASES / 'header_ss_cold.spice'}"
    assert lines[2] == f".include {CASES / 'cells.spice'}"
    assert not any("cdac.sp" in line or "preamp.sp" in line for line in lines)
    assert f".include {records.ROOT / 'spice' / 'comparator.sp'}" in lines
    assert "Vdd vdda 0 {vdd}" in lines
    assert '.model sar_logic d_cosim sim_args=["/project/build/rtl/sar_ctrl.vvp"]' in lines


def test_assemble_fails_without_its_inputs(tmp_path):
    empty = tmp_path / "cells.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(blockrun.RunError):
        blockrun.assemble(CASES / "deck.sp", CASES / "header_ss_cold.spice", empty)
    with pytest.raises(blockrun.RunError):
        blockrun.assemble(CASES / "no_such_deck.sp", CASES / "header_ss_cold.spice",
                          CASES / "cells.spice")
    untitled = tmp_path / "deck.sp"
    untitled.write_text(".include missing.inc\n")
    with pytest.raises(blockrun.RunError):
        blockrun.assemble(untitled, CASES / "header_ss_cold.spice", CASES / "cells.spice")


def test_figures():
    found = blockrun.figures("seed 1\nvn_uv = 98.5\nnote: a line\nsettle_ns = 1.2e2\n")
    assert found == {"vn_uv": 98.5, "settle_ns": 120.0}
    with pytest.raises(blockrun.RunError):
        blockrun.figures("vn_uv = nan?\n")


def test_logs():
    blockrun.check_log(CASES / "ngspice_clean.log", 0)
    with pytest.raises(blockrun.RunError):
        blockrun.check_log(CASES / "ngspice_error.log", 0)
    with pytest.raises(blockrun.RunError):
        blockrun.check_log(CASES / "ngspice_clean.log", 1)


def test_bench_lookup():
    deck, command = blockrun.bench("offset")
    assert deck.endswith("benches/offset.sp") and command.startswith("python3 measure/offset.py")
    with pytest.raises(blockrun.RunError):
        blockrun.bench("no_such_bench")
