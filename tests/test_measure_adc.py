# ==========================================================================
# test_measure_adc.py    Record reader, conversions and fits
# ==========================================================================
import sys

import numpy as np
import pytest

import records
from records import Conversion, PERIOD, LSB, VREF

sys.path.insert(0, str(records.MEASURE))
import adc  # noqa: E402

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS


def convert(tmp_path, conversions, **options):
    path = records.write(tmp_path / "run.txt", records.build(conversions, **options))
    return adc.conversions(adc.read_record(str(path), NAMES))


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def test_read_record_columns(tmp_path):
    record = records.build([Conversion(600)])
    path = records.write(tmp_path / "run.txt", record)
    read = adc.read_record(str(path), ["v(valid)", "v(vin)"])
    assert sorted(read) == ["time", "v(valid)", "v(vin)"]
    assert np.allclose(read["time"], record["time"], rtol=1e-7)
    assert np.allclose(read["v(valid)"], record["v(valid)"])


@pytest.mark.parametrize("kind", ["missing", "garbled", "column", "truncated"])
def test_read_record_refuses(tmp_path, kind):
    record = records.build([Conversion(600), Conversion(610, "delta")])
    path = tmp_path / "bad.txt"
    if kind == "column":
        records.write(path, record, [name for name in records.COLUMNS if name != "v(valid)"])
    elif kind != "missing":
        path.write_text(records.damage(records.text(record), kind))
    with pytest.raises(adc.RecordError):
        adc.read_record(str(path), NAMES)


def test_read_record_refuses_ragged_cut(tmp_path):
    good = records.text(records.build([Conversion(600)]))
    path = tmp_path / "cut.txt"
    path.write_text(good[:len(good) // 2].rsplit(" ", 3)[0] + "\n")
    with pytest.raises(adc.RecordError, match="ragged|unparsed"):
        adc.read_record(str(path), NAMES)


@pytest.mark.parametrize("damage", ["header", "nan", "backwards", "short"])
def test_read_record_refuses_bad_data(tmp_path, damage):
    lines = records.text(records.build([Conversion(600)])).splitlines(keepends=True)
    if damage == "header":
        lines = lines[1:]
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[1], "nan", 1)
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    else:
        lines = lines[:6]
    path = tmp_path / "bad.txt"
    path.write_text("".join(lines))
    with pytest.raises(adc.RecordError):
        adc.read_record(str(path), NAMES)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert np.allclose(adc.crossings(time, value, 0.25, rising=True), [0.25, 3.5])
    assert np.allclose(adc.crossings(time, value, 0.25, rising=False), [2.75])


# --------------------------------------------------------------------------
# Conversions
# --------------------------------------------------------------------------

def test_paths_from_valid_timing(tmp_path):
    found, abandoned = convert(tmp_path, [Conversion(967), Conversion(975, "delta"),
                                          Conversion(56, "fallback")])
    assert [c["path"] for c in found] == ["full", "delta", "fallback"]
    assert [c["code"] for c in found] == [967, 975, 56]
    assert abandoned == []
    cycles = [(c["valid_s"] - c["sample_s"]) / PERIOD for c in found]
    assert np.allclose(cycles, [10, 7, 12])


def test_valid_twelve_cycles_after_sample_is_fallback(tmp_path):
    found, _ = convert(tmp_path, [Conversion(967), Conversion(500, "full", out_cycle=15)])
    assert found[1]["path"] == "fallback"


def test_valid_at_delta_cycle_is_delta(tmp_path):
    found, _ = convert(tmp_path, [Conversion(967), Conversion(970, "full", out_cycle=10,
                                                                flag=True)])
    assert found[1]["path"] == "delta"


@pytest.mark.parametrize("cycle", [11.5, 14, 16])
def test_valid_between_paths_is_refused(tmp_path, cycle):
    with pytest.raises(adc.RecordError, match="cycles after"):
        convert(tmp_path, [Conversion(967), Conversion(970, out_cycle=cycle)])


def test_delta_timing_without_flag_is_refused(tmp_path):
    with pytest.raises(adc.RecordError, match="delta"):
        convert(tmp_path, [Conversion(967), Conversion(970, "delta", flag=False)])


@pytest.mark.parametrize("path", ["full", "fallback"])
def test_flag_on_a_long_path_is_refused(tmp_path, path):
    with pytest.raises(adc.RecordError, match="delta"):
        convert(tmp_path, [Conversion(967), Conversion(500, path, flag=True)])


def test_input_taken_at_falling_sample_edge(tmp_path):
    # the input moves during tracking, after the rising edge of sample
    found, _ = convert(tmp_path, [Conversion(100), Conversion(900, step_cycle=1.5)])
    assert found[1]["vin"] == pytest.approx(records.centre(900), abs=1e-6)


def test_code_read_after_valid_edge(tmp_path):
    found, _ = convert(tmp_path, [Conversion(0b1001011000), Conversion(0b0000110101, "fallback")])
    assert [c["code"] for c in found] == [0b1001011000, 0b0000110101]


def test_abandoned_and_in_flight(tmp_path):
    found, abandoned = convert(tmp_path, [Conversion(300), Conversion(310, valid=False),
                                          Conversion(320)], in_flight=True)
    assert [c["code"] for c in found] == [300, 320]
    assert len(abandoned) == 1
    assert abandoned[0] == pytest.approx(found[0]["sample_s"] + 16 * PERIOD, abs=1e-12)


def test_switch_opened_by_en_is_no_sample(tmp_path):
    record = records.build([Conversion(300), Conversion(310)], tail=40 * PERIOD)
    time = record["time"]
    sleep = time > record["time"][-1] - 30 * PERIOD
    record["v(en)"] = np.where(sleep, 0.0, record["v(en)"])
    record["v(xadc.sample)"] = np.where(sleep, 0.0, record["v(xadc.sample)"])
    path = records.write(tmp_path / "run.txt", record)
    found, abandoned = adc.conversions(adc.read_record(str(path), NAMES))
    assert [c["code"] for c in found] == [300, 310]
    assert abandoned == []

    # the same edge with en high is an abandoned conversion
    record["v(en)"] = np.full_like(time, records.HIGH)
    path = records.write(tmp_path / "run.txt", record)
    _, abandoned = adc.conversions(adc.read_record(str(path), NAMES))
    assert len(abandoned) == 1


def test_record_ending_in_valid_pulse(tmp_path):
    with pytest.raises(adc.RecordError, match="ends inside"):
        convert(tmp_path, [Conversion(300), Conversion(310)], tail=-3 * PERIOD + 5e-9)


def test_valid_before_any_sample(tmp_path):
    with pytest.raises(adc.RecordError, match="before any sample"):
        convert(tmp_path, [Conversion(300, out_cycle=2)])


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def test_ideal_code():
    assert adc.ideal_code(records.centre(511), VREF) == 511
    assert adc.ideal_code(512 * LSB + 1e-9, VREF) == 512
    assert adc.ideal_code(512 * LSB - 1e-9, VREF) == 511
    assert adc.ideal_code(-0.1, VREF) == 0
    assert adc.ideal_code(1.0, VREF) == 1023


def test_fit_removes_gain_and_offset():
    codes = np.arange(40, 1000, 80)
    vins = [records.centre(code) for code in codes]
    bent = np.round(1.04 * codes - 9)
    errors = adc.fit_errors(vins, bent, VREF)
    assert np.max(np.abs(errors)) <= 0.5 + 1e-9
    assert adc.fit_errors(vins, codes, VREF) == pytest.approx(np.zeros(len(codes)), abs=1e-9)


def test_fit_keeps_bow():
    codes = np.arange(40, 1000, 80)
    vins = [records.centre(code) for code in codes]
    bow = codes + np.round(8 * (1 - ((codes - 512) / 512) ** 2))
    assert np.max(np.abs(adc.fit_errors(vins, bow, VREF))) > 2


def test_fit_error_sign_and_size():
    codes = np.array([50, 300, 512, 700, 980])
    vins = [records.centre(code) for code in codes]
    raised = codes.copy()
    raised[2] += 2
    errors = adc.fit_errors(vins, raised, VREF)
    assert np.argmax(np.abs(errors)) == 2
    assert 1.5 < errors[2] < 2


def test_fit_needs_two_inputs():
    with pytest.raises(adc.RecordError):
        adc.fit_errors([0.3, 0.3, 0.3], [341, 341, 342], VREF)


def test_expected_path():
    assert adc.expected_path(None, 0.5, VREF) == "full"
    assert adc.expected_path(967, records.centre(975), VREF) == "delta"
    assert adc.expected_path(967, records.centre(959), VREF) == "fallback"
    assert adc.expected_path(967, records.centre(975), VREF, full_only=True) == "full"


@pytest.mark.parametrize("code,path", [(959, "fallback"), (960, "fallback"), (961, "delta"),
                                       (990, "delta"), (991, "fallback"), (992, "fallback")])
def test_expected_path_at_guarded_edges(code, path):
    # kept MSBs 30, so the guarded tests sit at 961 and 991
    assert adc.expected_path(975, records.centre(code), VREF) == path
    assert adc.expected_path(975, code * LSB + 1e-9, VREF) == path
