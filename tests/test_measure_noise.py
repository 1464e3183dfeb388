# ==========================================================================
# test_measure_noise.py    Noise estimate from known spectra and windows
# ==========================================================================
import math

import numpy as np
import pytest

from blockrecords import CASES, garble, run, write

DENSITY = 20e-9
GAIN = 20.0
CORNER_HZ = 10e6

LATCH_DENSITY = 30e-9
WINDOW_DENSITY = 45e-9
WINDOW_GAIN = 12.0
VDD = 1.2
LEVEL = 0.35
STROBES = (51.75e-9, 114.25e-9)
OPEN_NS = 0.15
CLOSE_NS = 0.7


def spectrum_record(name, top_hz=100e9, density=DENSITY, gain=GAIN):
    """Flat input density, output through one pole at CORNER_HZ."""
    frequency = np.logspace(3, math.log10(top_hz), 1 + 100 * round(math.log10(top_hz) - 3))
    output = gain * density / np.sqrt(1 + (frequency / CORNER_HZ) ** 2)
    return write(name, ("frequency", frequency),
                 {"inoise_spectrum": np.full_like(frequency, density), "onoise_spectrum": output})


def wbias_spectrum_record(name, top_hz=100e9):
    return spectrum_record(name, top_hz, WINDOW_DENSITY, WINDOW_GAIN)


def window_record(name, sign=1, window_sign=1):
    """Two cycles: equalize falls at 30 and 90 ns, strobe rises at 51.75
    and 114.25 ns, and the output difference is GAIN times 1 mV, or
    WINDOW_GAIN times 1 mV at the window bias, where the equalize pulse of
    the last cycle ends 2 ns later."""
    time = np.arange(0, 125e-9, 0.05e-9)
    equalize = np.where(((time > 20e-9) & (time < 30e-9)) | ((time > 82.5e-9) & (time < 90e-9)), 1.2, 0)
    window_equalize = np.where(((time > 20e-9) & (time < 30e-9)) | ((time > 82.5e-9) & (time < 92e-9)), 1.2, 0)
    strobe = np.where(((time > 51.75e-9) & (time < 81e-9)) | (time > 114.25e-9), 1.2, 0)
    half = sign * GAIN * 1e-3 / 2
    window_half = window_sign * WINDOW_GAIN * 1e-3 / 2
    return write(name, ("time", time),
                 {"v(xcmp.outp)": 0.4 + half + 0 * time, "v(xcmp.outm)": 0.4 - half + 0 * time,
                  "v(xcmp.xpre.eq)": equalize, "v(strobe)": strobe,
                  "v(xcmpw.outp)": 0.38 + window_half + 0 * time,
                  "v(xcmpw.outm)": 0.38 - window_half + 0 * time,
                  "v(xcmpw.xpre.eq)": window_equalize})


def latch_spectrum_record(name, top_hz=100e9, lm=VDD, lp=VDD, xm=VDD - 0.05, xp=VDD - 0.05, lcm=LEVEL):
    """Flat input density with the held strobe-edge levels in constant columns."""
    frequency = np.logspace(3, math.log10(top_hz), 1 + 100 * round(math.log10(top_hz) - 3))
    levels = {"pre_cm": LEVEL, "lcm": lcm, "lm": lm, "lp": lp, "xm": xm, "xp": xp}
    columns = {"inoise_spectrum": np.full_like(frequency, LATCH_DENSITY)}
    columns.update({key: np.full_like(frequency, value) for key, value in levels.items()})
    return write(name, ("frequency", frequency), columns)


def latch_window_record(name, delays=(0, 0), sign=1, ends=(0, VDD)):
    """Strobe edges at STROBES. After each, the mean of xm and xp falls
    50 mV at OPEN_NS and the mean of lm and lp falls 0.2 V at CLOSE_NS,
    late by the cycle's delay in ns, and lm and lp then go to ends."""
    time = np.arange(0, 125e-9, 0.01e-9)
    strobe = np.where(((time > STROBES[0]) & (time < 81e-9)) | (time > STROBES[1]), VDD, 0)
    tail = np.full_like(time, VDD)
    low = np.full_like(time, VDD)
    high = np.full_like(time, VDD)
    for start, delay in zip(STROBES, delays):
        inside = (time > start) & (strobe > 0)
        after = (time[inside] - start) * 1e9
        tail[inside] = np.interp(after, [0, 0.1, 1.1], [VDD, VDD, 0.2])
        low[inside] = np.interp(after - delay, [0, 0.3, 1.3, 2.3], [VDD, VDD, 0.7, ends[0]])
        high[inside] = np.interp(after - delay, [0, 0.3, 1.3, 2.3], [VDD, VDD, 0.7, ends[1]])
    lm, lp = (low, high) if sign > 0 else (high, low)
    return write(name, ("time", time),
                 {"v(lstb)": strobe, "v(xlat.xm)": tail, "v(xlat.xp)": tail,
                  "v(xlat.lm)": lm, "v(xlat.lp)": lp})


def run_noise(latch_spectrum=None, latch_window=None, spectrum=None, window=None, wbias_spectrum=None):
    spectrum = spectrum or spectrum_record("noise_spectrum.txt")
    wbias_spectrum = wbias_spectrum or wbias_spectrum_record("noise_wbias_spectrum.txt")
    window = window or window_record("noise_window.txt")
    latch_spectrum = latch_spectrum or latch_spectrum_record("latch_spectrum.txt")
    latch_window = latch_window or latch_window_record("latch_window.txt")
    return run("noise.py", "--spectrum", spectrum, "--wbias-spectrum", wbias_spectrum, "--window", window,
               "--latch-spectrum", latch_spectrum, "--latch-window", latch_window)


def test_known_answer():
    figures, code = run_noise()
    assert code == 0
    settled = DENSITY * math.sqrt(math.pi / 2 * CORNER_HZ)
    length = (CLOSE_NS - OPEN_NS) * 1e-9
    latch_input = LATCH_DENSITY / math.sqrt(2 * length)
    assert figures["gain_int"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["window_ns"] == pytest.approx(114.25 - 90, abs=0.1)
    assert figures["vn_pre_uv"] == pytest.approx(1e6 * settled, rel=0.02)
    assert figures["vn_sinc_uv"] == pytest.approx(1e6 * DENSITY / math.sqrt(2 * 24.25e-9), rel=0.03)
    assert figures["latch_t_ns"] == pytest.approx(CLOSE_NS - OPEN_NS, abs=0.01)
    assert figures["latch_in_uv"] == pytest.approx(1e6 * latch_input, rel=0.02)
    assert figures["vn_latch_uv"] == pytest.approx(1e6 * latch_input / GAIN, rel=0.02)
    assert figures["vn_uv"] == pytest.approx(1e6 * math.hypot(settled, latch_input / GAIN), rel=0.02)

    # window bias: its own spectrum, gain and decision window, the same latch
    window_settled = WINDOW_DENSITY * math.sqrt(math.pi / 2 * CORNER_HZ)
    assert figures["gain_window"] == pytest.approx(WINDOW_GAIN, rel=1e-3)
    assert figures["vn_window_pre_uv"] == pytest.approx(1e6 * window_settled, rel=0.02)
    assert figures["vn_window_sinc_uv"] == pytest.approx(1e6 * WINDOW_DENSITY / math.sqrt(2 * 22.25e-9),
                                                         rel=0.03)
    assert figures["vn_window_uv"] == pytest.approx(
        1e6 * math.hypot(window_settled, latch_input / WINDOW_GAIN), rel=0.02)


@pytest.mark.parametrize("delays", [(0.3, 0), (0, 0.3)])
def test_last_strobe_in_both_orders(delays):
    late = latch_window_record("latch_window_late.txt", delays=delays)
    figures, code = run_noise(latch_window=late)
    assert code == 0
    assert figures["latch_t_ns"] == pytest.approx(CLOSE_NS - OPEN_NS + delays[1], abs=0.01)


def test_unresolved_or_swapped_latch_fails():
    swapped = latch_window_record("latch_window_swapped.txt", sign=-1)
    assert run_noise(latch_window=swapped)[1] != 0
    undecided = latch_window_record("latch_window_undecided.txt", ends=(0.6, 0.6))
    assert run_noise(latch_window=undecided)[1] != 0
    reset = latch_window_record("latch_window_reset.txt", delays=(200, 200))
    assert run_noise(latch_window=reset)[1] != 0


@pytest.mark.parametrize("levels", [{"lm": VDD - 0.01, "lp": VDD}, {"lm": VDD, "lp": VDD - 0.01},
                                    {"xm": VDD - 0.05, "xp": VDD - 0.06},
                                    {"xm": VDD - 0.06, "xp": VDD - 0.05},
                                    {"xm": VDD, "xp": VDD},
                                    {"xm": 0.15, "xp": 0.15},
                                    {"lcm": 0.42}])
def test_latch_off_its_hold_fails(levels):
    spectrum = latch_spectrum_record("latch_spectrum_unbalanced.txt", **levels)
    figures, code = run_noise(latch_spectrum=spectrum)
    assert code != 0
    assert "vn_uv" not in figures


def test_swapped_outputs_fail():
    window = window_record("noise_window_swapped.txt", sign=-1)
    assert run_noise(window=window)[1] != 0
    window = window_record("noise_window_wbias_swapped.txt", window_sign=-1)
    figures, code = run_noise(window=window)
    assert code != 0
    assert "vn_window_uv" not in figures


def test_bad_records_fail():
    spectrum = spectrum_record("noise_spectrum.txt")
    window = window_record("noise_window.txt")
    latch_spectrum = latch_spectrum_record("latch_spectrum.txt")
    latch_window = latch_window_record("latch_window.txt")
    assert run_noise(spectrum=spectrum_record("noise_spectrum_short.txt", top_hz=1e9))[1] != 0
    assert run_noise(latch_spectrum=latch_spectrum_record("latch_spectrum_short.txt", top_hz=1e9))[1] != 0
    assert run_noise(spectrum=CASES / "noise_missing.txt")[1] != 0
    assert run_noise(wbias_spectrum=CASES / "noise_wbias_missing.txt")[1] != 0
    assert run_noise(wbias_spectrum=wbias_spectrum_record("noise_wbias_short.txt", top_hz=1e9))[1] != 0
    assert run_noise(latch_spectrum=CASES / "latch_missing.txt")[1] != 0
    assert run_noise(latch_window=CASES / "latch_window_missing.txt")[1] != 0
    assert run_noise(spectrum=garble("noise_spectrum_garbled.txt", spectrum))[1] != 0
    assert run_noise(latch_spectrum=garble("latch_spectrum_garbled.txt", latch_spectrum))[1] != 0
    assert run_noise(latch_window=garble("latch_window_garbled.txt", latch_window))[1] != 0
    assert run_noise(spectrum=window)[1] != 0
    assert run_noise(latch_spectrum=latch_window)[1] != 0
    assert run_noise(latch_window=window)[1] != 0
