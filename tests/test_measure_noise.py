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


def spectrum_record(name, top_hz=100e9):
    """Flat input density, output through one pole at CORNER_HZ."""
    frequency = np.logspace(3, math.log10(top_hz), 1 + 100 * round(math.log10(top_hz) - 3))
    output = GAIN * DENSITY / np.sqrt(1 + (frequency / CORNER_HZ) ** 2)
    return write(name, ("frequency", frequency),
                 {"inoise_spectrum": np.full_like(frequency, DENSITY), "onoise_spectrum": output})


def window_record(name, sign=1):
    """Two cycles: equalize falls at 30 and 90 ns, strobe rises at 51.75
    and 114.25 ns, and the output difference is GAIN times 1 mV."""
    time = np.arange(0, 125e-9, 0.05e-9)
    equalize = np.where(((time > 20e-9) & (time < 30e-9)) | ((time > 82.5e-9) & (time < 90e-9)), 1.2, 0)
    strobe = np.where(((time > 51.75e-9) & (time < 81e-9)) | (time > 114.25e-9), 1.2, 0)
    half = sign * GAIN * 1e-3 / 2
    return write(name, ("time", time),
                 {"v(xcmp.outp)": 0.4 + half + 0 * time, "v(xcmp.outm)": 0.4 - half + 0 * time,
                  "v(xcmp.xpre.eq)": equalize, "v(strobe)": strobe})


def test_known_answer():
    spectrum = spectrum_record("noise_spectrum.txt")
    window = window_record("noise_window.txt")
    figures, code = run("noise.py", "--spectrum", spectrum, "--window", window)
    assert code == 0
    settled = DENSITY * math.sqrt(math.pi / 2 * CORNER_HZ)
    assert figures["gain_int"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["window_ns"] == pytest.approx(114.25 - 90, abs=0.1)
    assert figures["vn_pre_uv"] == pytest.approx(1e6 * settled, rel=0.02)
    assert figures["vn_window_uv"] == pytest.approx(1e6 * DENSITY / math.sqrt(2 * 24.25e-9), rel=0.03)
    assert figures["vn_latch_uv"] == pytest.approx(2000 / GAIN, rel=1e-3)
    assert figures["vn_uv"] == pytest.approx(math.hypot(1e6 * settled, 2000 / GAIN), rel=0.02)


def test_latch_bound_scales():
    spectrum = spectrum_record("noise_spectrum.txt")
    window = window_record("noise_window.txt")
    figures, code = run("noise.py", "--spectrum", spectrum, "--window", window, "--latch-uv", 4000)
    assert code == 0
    assert figures["vn_latch_uv"] == pytest.approx(4000 / GAIN, rel=1e-3)


def test_swapped_outputs_fail():
    spectrum = spectrum_record("noise_spectrum.txt")
    window = window_record("noise_window_swapped.txt", sign=-1)
    assert run("noise.py", "--spectrum", spectrum, "--window", window)[1] != 0


def test_bad_records_fail():
    spectrum = spectrum_record("noise_spectrum.txt")
    window = window_record("noise_window.txt")
    short = spectrum_record("noise_spectrum_short.txt", top_hz=1e9)
    assert run("noise.py", "--spectrum", short, "--window", window)[1] != 0
    assert run("noise.py", "--spectrum", CASES / "noise_missing.txt", "--window", window)[1] != 0
    assert run("noise.py", "--spectrum", garble("noise_spectrum_garbled.txt", spectrum),
               "--window", window)[1] != 0
    assert run("noise.py", "--spectrum", window, "--window", window)[1] != 0
