# ==========================================================================
# test_model.py    Real-number model on known parameters
# ==========================================================================
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

import records

sys.path.insert(0, str(records.MEASURE))
import model  # noqa: E402
import spectrum  # noqa: E402

LSB = 0.9 / 1024
GAIN = 0.5


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is missing"
    return model.compile_model(str(tmp_path_factory.mktemp("model")))


def run(vvp, tmp_path, mode, **parameters):
    parameters = dict({"gain_top": GAIN}, **parameters)
    extra = ["+bin=13", "+points=1024"] if mode == "sine" else []
    return model.run_model(vvp, str(tmp_path), mode, parameters, mode, extra)


def test_ideal_sine(vvp, tmp_path):
    codes = model.last_codes(run(vvp, tmp_path, "sine"), 1024)
    assert spectrum.sndr_db(codes, 13) == pytest.approx(60.96, abs=0.6)


def test_noise_is_referred_through_gain(vvp, tmp_path):
    # 1 LSB rms at the converter input takes half an LSB at the comparator
    codes = model.last_codes(run(vvp, tmp_path, "sine", noise_rms=GAIN * LSB, noise_on=1, seed=5), 1024)
    amplitude = 512 * 10 ** (-1 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + 1.0))
    assert spectrum.sndr_db(codes, 13) == pytest.approx(expected, abs=1.5)


def test_crossed_msbs_ruin_the_sine(vvp, tmp_path):
    codes = model.last_codes(run(vvp, tmp_path, "sine", weight_9=GAIN / 4, weight_8=GAIN / 2), 1024)
    assert spectrum.sndr_db(codes, 13) < 30


def delta_codes(rows):
    return [code for _, code, _ in rows]


def test_offset_and_pedestal_signs(vvp, tmp_path):
    plain = delta_codes(run(vvp, tmp_path, "delta"))
    # a trip point above zero needs a higher DAC to flip, so codes rise
    raised = delta_codes(run(vvp, tmp_path, "delta", offset=3.5 * GAIN * LSB))
    lowered = delta_codes(run(vvp, tmp_path, "delta", pedestal=3.5 * GAIN * LSB))
    assert all(b - a in (3, 4) for a, b in zip(plain, raised))
    assert all(a - b in (3, 4) for a, b in zip(plain, lowered))


def test_delta_path(vvp, tmp_path):
    rows = run(vvp, tmp_path, "delta")
    assert [delta for _, _, delta in rows] == [0, 1, 1, 1, 1, 1] + [0] * 6
    assert [code for _, code, _ in rows[:6]] == [code for _, code, _ in rows[6:]]


def paths(rows):
    return [delta for _, _, delta in rows]


def test_window_pedestal_takes_only_the_window_decisions(vvp, tmp_path):
    # The kept range is 576 to 607, with the window tests at 577 and 607. A
    # window pedestal of +20 LSB fails the low test below 597, and -20 LSB
    # the high test above 587, so those conversions fall back to a full
    # search and keep their codes.
    plain = run(vvp, tmp_path, "delta")
    raised = run(vvp, tmp_path, "delta", pedestal_window=20 * GAIN * LSB)
    lowered = run(vvp, tmp_path, "delta", pedestal_window=-20 * GAIN * LSB)
    half = run(vvp, tmp_path, "delta", pedestal_window=10 * GAIN * LSB)
    assert delta_codes(raised) == delta_codes(plain) == delta_codes(lowered)
    assert paths(raised)[:6] == [0, 0, 0, 0, 0, 1]
    assert paths(lowered)[:6] == [0, 1, 0, 0, 0, 0]
    assert paths(half)[:6] == [0, 0, 1, 1, 1, 1]


def test_window_offset_takes_only_the_window_decisions(vvp, tmp_path):
    # A trip point above zero moves the window tests down, so a window offset
    # of +20 LSB fails the high test above 587 and -20 LSB the low test below
    # 597, while the boosted decisions keep every code.
    plain = run(vvp, tmp_path, "delta")
    raised = run(vvp, tmp_path, "delta", offset_window=20 * GAIN * LSB)
    lowered = run(vvp, tmp_path, "delta", offset_window=-20 * GAIN * LSB)
    assert delta_codes(raised) == delta_codes(plain) == delta_codes(lowered)
    assert paths(raised)[:6] == [0, 1, 0, 0, 0, 0]
    assert paths(lowered)[:6] == [0, 0, 0, 0, 0, 1]
    boosted = run(vvp, tmp_path, "delta", offset=3.5 * GAIN * LSB, offset_window=0.0)
    assert all(b - a in (3, 4) for a, b in zip(delta_codes(plain), delta_codes(boosted)))


@pytest.mark.parametrize("window_lsb,worst", [(0.0, 0), (1.5, 0), (-1.5, 0), (3.0, 2), (-3.0, 2)])
def test_edges_of_an_offset_part(vvp, tmp_path, window_lsb, worst):
    # A boosted offset of 4.2 LSB moves the kept range away from the ideal
    # one. Inputs 1.1 to 1.5 LSB outside it stay out of the window unless the
    # window trip point lies 2 LSB or more from the boosted one, and then the
    # LSB search gives code 576 or 607 for a full code 574 or 609.
    offset = 4.2 * GAIN * LSB
    rows = run(vvp, tmp_path, "edges", offset=offset, offset_window=offset + window_lsb * GAIN * LSB)
    differences, deltas = model.edge_differences(rows)
    assert max(abs(d) for d in differences) == worst
    assert (deltas > 0) == (worst > 0)
    if window_lsb > 0:
        assert all(d >= 0 for d in differences[0::2]) and differences[1::2] == [0] * 5
    if window_lsb < 0:
        assert all(d <= 0 for d in differences[1::2]) and differences[0::2] == [0] * 5


def test_window_noise_takes_only_the_window_decisions(vvp, tmp_path):
    # kT/C noise is off at 0 K, so only the comparator's own noise draws
    silent = {"noise_on": 1, "seed": 3, "temp_c": -273.15}
    plain = run(vvp, tmp_path, "delta")
    window = run(vvp, tmp_path, "delta", noise_window=100 * GAIN * LSB, **silent)
    boosted = run(vvp, tmp_path, "delta", noise_rms=100 * GAIN * LSB, **silent)
    assert delta_codes(window) == delta_codes(plain)
    assert paths(window) != paths(plain)
    assert sum(a != b for a, b in zip(delta_codes(boosted), delta_codes(plain))) >= 10


def test_unknown_parameter_fails(vvp, tmp_path):
    with pytest.raises(model.ModelError):
        run(vvp, tmp_path, "delta", weight_nine=0.25)
    with pytest.raises(model.ModelError):
        run(vvp, tmp_path, "delta", noise_windows=0.1e-3)
    with pytest.raises(model.ModelError):
        run(vvp, tmp_path, "delta", r_trk_37=100.0)
    with pytest.raises(model.ModelError):
        run(vvp, tmp_path, "delta", r_on_123=100.0)


# --------------------------------------------------------------------------
# Tracking
# --------------------------------------------------------------------------

def phase(codes, bin_index):
    return float(np.angle(np.fft.rfft(np.asarray(codes, dtype=float))[bin_index]))


def sine_phase(vvp, tmp_path, **parameters):
    codes = model.last_codes(run(vvp, tmp_path, "sine", step_ns=1.0, **parameters), 1024)
    return phase(codes, 13)


def flat(name, value):
    return {f"{name}_{index}": value for index in range(model.TABLE_POINTS)}


def test_tracking_gates_and_reset_delay_the_held_input(vvp, tmp_path):
    # 10 kOhm of tracking gates on 0.5 of 8 pF, not on the 2.9 pF bus, is
    # 40 ns, and the reset adds its own 25 ns; at 12.7 kHz each lags the sine
    # by omega times the delay
    omega = 2 * math.pi * 13 / 1024e-6
    plain = sine_phase(vvp, tmp_path, c_top=8e-12)
    gates = sine_phase(vvp, tmp_path, c_top=8e-12, **flat("r_trk", 10e3))
    reset = sine_phase(vvp, tmp_path, c_top=8e-12, reset_delay=25e-9)
    assert plain - gates == pytest.approx(omega * 40e-9, rel=0.1)
    assert plain - reset == pytest.approx(omega * 25e-9, rel=0.1)


def test_peaked_tracking_gates_cost_the_nyquist_sine(vvp, tmp_path):
    # 7 kOhm within 50 mV of 0.55 V, as the DAC's gates at ss_cold
    peak = {f"r_trk_{index}": 7e3 if abs(index * model.TABLE_STEP - 0.55) < 0.03 else 100.0
            for index in range(model.TABLE_POINTS)}
    nyquist = dict(step_ns=1.0, c_top=6.4e-12)
    plain = model.last_codes(model.run_model(vvp, str(tmp_path), "plain", dict({"gain_top": GAIN}, **nyquist),
                                             "sine", ["+bin=499", "+points=1024"]), 1024)
    peaked = model.last_codes(model.run_model(vvp, str(tmp_path), "peaked",
                                              dict({"gain_top": GAIN}, **nyquist, **peak),
                                              "sine", ["+bin=499", "+points=1024"]), 1024)
    assert spectrum.sndr_db(plain, 499) > 58
    assert spectrum.sndr_db(peaked, 499) < 45
