# ==========================================================================
# test_measure_model.py    Model bench parameters and comparisons
# ==========================================================================
import sys

import numpy as np
import pytest

import records

sys.path.insert(0, str(records.MEASURE))
import model  # noqa: E402

CASES = records.ROOT / "tests" / "cases" / "model"


# --------------------------------------------------------------------------
# Block results
# --------------------------------------------------------------------------

def test_dac_results():
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    parameters = model.dac_parameters(dac)
    assert parameters["weight_0"] == pytest.approx(0.00046875)
    assert parameters["weight_9"] == pytest.approx(0.24)
    assert parameters["gain_top"] == pytest.approx(0.48)
    assert parameters["c_ref"] == pytest.approx(2.9e-12)
    assert parameters["r_trk_0"] == pytest.approx(100)
    assert parameters["r_trk_22"] == pytest.approx(2100)
    assert parameters["r_trk_36"] == pytest.approx(100)
    assert parameters["reset_delay"] == pytest.approx(2e-9)


def test_pedestal():
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    held = model.read_pairs(CASES / "pedestal_results.txt", model.PEDESTAL_NAMES)
    # 0.24 * 0.9 - 0.48 * 0.45 is zero, so all of top_held is pedestal
    assert model.pedestal(held, dac, 0.9) == pytest.approx(1.2e-3, abs=1e-9)


def test_pedestal_sign():
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    held = model.read_pairs(CASES / "pedestal_results.txt", model.PEDESTAL_NAMES)
    # the held input is 10 mV above mid-scale, so the ideal top is 4.8 mV low
    assert model.pedestal(dict(held, vs_held=0.46), dac, 0.9) == pytest.approx(1.2e-3 + 4.8e-3, abs=1e-9)
    assert model.pedestal(dict(held, top_held=-0.5e-3), dac, 0.9) == pytest.approx(-0.5e-3, abs=1e-9)


def test_pedestal_window():
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    held = model.read_pairs(CASES / "pedestal_results.txt", model.PEDESTAL_NAMES)
    # 10 mV above mid-scale takes 4.8 mV off the ideal top, so -0.3 mV held is +4.5 mV
    assert model.pedestal(held, dac, 0.9, "_window") == pytest.approx(4.5e-3, abs=1e-9)
    assert model.pedestal(dict(held, vs_held_window=0.44), dac, 0.9, "_window") == pytest.approx(
        -5.1e-3, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.pedestal(dict(held, nbias_window=0.01), dac, 0.9, "_window")


def test_pedestal_window_missing():
    with pytest.raises(model.ModelError):
        model.read_pairs(CASES / "pedestal_boosted_only.txt", model.PEDESTAL_NAMES)


def test_pedestal_needs_the_bias():
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    held = model.read_pairs(CASES / "pedestal_results.txt", model.PEDESTAL_NAMES)
    with pytest.raises(model.ModelError):
        model.pedestal(dict(held, nbias=0.01), dac, 0.9)
    with pytest.raises(model.ModelError):
        model.read_pairs(CASES / "dac_results.txt", model.PEDESTAL_NAMES)


def test_dac_results_without_tracking_gates_fail(tmp_path):
    lines = (CASES / "dac_results.txt").read_text().splitlines()
    for dropped in ("r_trk_36", "reset_delay"):
        path = tmp_path / "dac.txt"
        path.write_text("\n".join(line for line in lines if not line.startswith(dropped + " ")) + "\n")
        with pytest.raises(model.ModelError):
            model.read_pairs(path, model.DAC_NAMES)


def test_bad_dac_results_fail():
    with pytest.raises(model.ModelError):
        model.read_pairs(CASES / "dac_garbled.txt", model.DAC_NAMES)
    with pytest.raises(model.ModelError):
        model.read_pairs(CASES / "no_such_file.txt", model.DAC_NAMES)
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    with pytest.raises(model.ModelError):
        model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES + ["weight_10"])
    with pytest.raises(model.ModelError):
        model.dac_parameters(dict(dac, weight_3=-0.00375))
    with pytest.raises(model.ModelError):
        model.dac_parameters(dict(dac, r_trk_12=0.0))
    with pytest.raises(model.ModelError):
        model.dac_parameters(dict(dac, reset_delay=-1e-9))


# --------------------------------------------------------------------------
# Window bias
# --------------------------------------------------------------------------

def test_window_noise():
    assert model.window_noise({"vn_uv": 98.0, "vn_window_uv": 180.0}) == pytest.approx(180e-6)
    with pytest.raises(model.ModelError):
        model.window_noise({"vn_uv": 98.0})
    with pytest.raises(model.ModelError):
        model.window_noise({"vn_uv": 98.0, "vn_window_uv": 0.0})


def test_trip_points():
    found = model.trip_points({"vos_mv": 1.5, "vos_window_mv": -0.25, "bracket_uv": 9})
    assert found == {"offset": pytest.approx(1.5e-3), "offset_window": pytest.approx(-0.25e-3)}
    with pytest.raises(model.ModelError):
        model.trip_points({"vos_mv": 1.5})


def edge_rows(allowed, full, deltas=None, head=3):
    """Codes of an edge sequence: bisection codes, anchor and edge pairs,
    then the full searches."""
    deltas = deltas or [0] * len(allowed)
    rows = [(1000.0 * k, 580, 0) for k in range(head)]
    for code, delta in zip(allowed, deltas):
        rows += [(0.0, 592, 0), (0.0, code, delta)]
    return rows + [(0.0, code, 0) for code in full]


FULL = [574, 609] * 5


def test_edge_differences():
    assert model.edge_differences(edge_rows(FULL, FULL)) == ([0] * 10, 0)
    allowed = list(FULL)
    allowed[2] = 576
    differences, deltas = model.edge_differences(edge_rows(allowed, FULL, [0, 0, 1] + [0] * 7))
    assert differences == [0, 0, 2] + [0] * 7
    assert deltas == 1


def test_edge_differences_sign_both_ways():
    allowed = list(FULL)
    allowed[1], allowed[6] = 607, 575
    differences, _ = model.edge_differences(edge_rows(allowed, FULL))
    assert differences[1] == -2 and differences[6] == 1


def test_edge_differences_refuses():
    with pytest.raises(model.ModelError):
        model.edge_differences(edge_rows(FULL, FULL, head=0)[1:])
    rows = edge_rows(FULL, FULL)
    rows[-1] = (0.0, 609, 1)
    with pytest.raises(model.ModelError):
        model.edge_differences(rows)


def sweep(resistance, top=0.9):
    bus = np.linspace(0, top, 91)
    return {"v(dc_vs)": bus, "v(dc_in)": bus + resistance(bus) * 1e-6}


def test_switch_resistance():
    # points every 25 mV, so r_on_16 is at 0.4 V
    table = model.switch_resistance(sweep(lambda v: 500 + 1000 * v))
    assert len(table) == 37
    assert table["r_on_0"] == pytest.approx(500)
    assert table["r_on_16"] == pytest.approx(900)
    assert table["r_on_36"] == pytest.approx(1400)


def test_switch_resistance_keeps_a_narrow_peak():
    # 2 kOhm over 50 mV at 0.55 V, as the switch at ss_cold
    table = model.switch_resistance(sweep(lambda v: 100 + 1900 * (np.abs(v - 0.55) < 0.026)))
    assert table["r_on_22"] == pytest.approx(2000)
    assert table["r_on_20"] == pytest.approx(100)


def test_switch_resistance_fails_on_short_sweep():
    with pytest.raises(model.ModelError):
        model.switch_resistance(sweep(lambda v: 500 + 0 * v, top=0.6))
    falling = sweep(lambda v: 500 + 0 * v)
    falling["v(dc_vs)"] = falling["v(dc_vs)"][::-1]
    with pytest.raises(model.ModelError):
        model.switch_resistance(falling)


# --------------------------------------------------------------------------
# Codes
# --------------------------------------------------------------------------

def conversions(codes, paths):
    return [{"code": code, "path": path} for code, path in zip(codes, paths)]


PATHS = ["full"] + ["delta"] * 5


@pytest.mark.parametrize("transistor,modelled,worst,mean", [
    ([580, 584, 588, 592, 596, 600], [580, 584, 589, 592, 596, 600], 1, -1 / 6),
    ([580, 584, 589, 592, 596, 600], [580, 584, 588, 592, 596, 598], 2, 3 / 6),
    ([580, 584, 588, 592, 596, 598], [580, 584, 589, 592, 596, 600], 2, -3 / 6),
    ([581, 585, 589, 592, 596, 600], [581, 584, 588, 592, 596, 600], 1, 2 / 6),
])
def test_compare_codes(transistor, modelled, worst, mean):
    rows = [(1000.0 * index, code, int(path == "delta")) for index, (code, path)
            in enumerate(zip(modelled, PATHS))]
    found = model.compare(conversions(transistor, PATHS), rows)
    assert found[0] == worst
    assert found[1] == pytest.approx(mean)
    assert found[2] == 0


def test_compare_paths():
    rows = [(0.0, 580, 0)] + [(1000.0, 584, 0)] * 5
    assert model.compare(conversions([580, 584, 584, 584, 584, 584], PATHS), rows) == (0, 0, 5)


def test_compare_needs_every_conversion():
    rows = [(0.0, 580, 0)] * 6
    with pytest.raises(model.ModelError):
        model.compare(conversions([580] * 5, PATHS), rows)
    with pytest.raises(model.ModelError):
        model.compare(conversions([580] * 6, PATHS), rows[:5])


def test_read_codes(tmp_path):
    path = tmp_path / "run.codes"
    path.write_text("4063.000 632 0\n4875.500 584 1\n")
    assert model.read_codes(path) == [(4063.0, 632, 0), (4875.5, 584, 1)]
    assert model.last_codes(model.read_codes(path), 1) == [584]
    with pytest.raises(model.ModelError):
        model.last_codes(model.read_codes(path), 3)
    for text in ("4063.000 1024 0\n", "4063.000 632\n", "x 632 0\n", ""):
        path.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_codes(path)


# --------------------------------------------------------------------------
# DAC-only bench
# --------------------------------------------------------------------------

def dac_only(monkeypatch, tmp_path, swap=False):
    """dac_only() on the committed DAC result and a flat 200 Ohm switch."""
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    if swap:
        dac["weight_7"], dac["weight_8"] = dac["weight_8"], dac["weight_7"]
    monkeypatch.setattr(model, "comparator_input", lambda *arguments: {})
    monkeypatch.setattr(model, "dac_run", lambda *arguments: dac)
    monkeypatch.setattr(model, "block_run", lambda *arguments: {})
    monkeypatch.setattr(model.adc, "read_record", lambda *arguments, **options: sweep(lambda v: 200.0 + 0 * v))
    return model.dac_only("header", "netlist", str(tmp_path), 0.9, 27.0)


def test_dac_only_binary_weights(monkeypatch, tmp_path):
    # an ideal 10-bit quantiser at -1 dBFS gives 60.96 dB
    sndr, gain_top = dac_only(monkeypatch, tmp_path)
    assert sndr == pytest.approx(60.96, abs=0.3)
    assert gain_top == pytest.approx(0.48)


def test_dac_only_sees_swapped_bits(monkeypatch, tmp_path):
    sndr, _ = dac_only(monkeypatch, tmp_path, swap=True)
    assert sndr < 30


def test_dac_only_fails_on_a_bad_weight(monkeypatch, tmp_path):
    dac = model.read_pairs(CASES / "dac_results.txt", model.DAC_NAMES)
    dac["weight_3"] = 0.0
    monkeypatch.setattr(model, "comparator_input", lambda *arguments: {})
    monkeypatch.setattr(model, "dac_run", lambda *arguments: dac)
    with pytest.raises(model.ModelError):
        model.dac_only("header", "netlist", str(tmp_path), 0.9, 27.0)
