# ==========================================================================
# test_measure_spectrum.py    SNDR and histogram on known records
# ==========================================================================
import math
import sys

import numpy as np
import pytest

import records

sys.path.insert(0, str(records.MEASURE))
import spectrum  # noqa: E402

POINTS = 1024


def quantised_sine(bin_index, level_dbfs=-1.0, noise_lsb=0.0, seed=3):
    """Codes of an ideal 10-bit quantiser on a coherent sine, with optional
    gaussian input noise in LSB."""
    phase = 2 * math.pi * bin_index * np.arange(POINTS) / POINTS
    amplitude = 512 * 10 ** (level_dbfs / 20)
    value = 512 + amplitude * np.sin(phase + 0.1)
    value += np.random.default_rng(seed).normal(0, noise_lsb, POINTS)
    return np.clip(np.floor(value), 0, 1023)


# --------------------------------------------------------------------------
# SNDR
# --------------------------------------------------------------------------

def test_ideal_quantiser():
    # 6.02 N + 1.76 dB at full scale, less the 1 dB of the level
    assert spectrum.sndr_db(quantised_sine(13), 13) == pytest.approx(60.96, abs=0.5)


def test_added_noise():
    # quantisation 1/12 LSB^2 plus 1 LSB rms of noise, against A^2/2
    amplitude = 512 * 10 ** (-1 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + 1.0))
    assert spectrum.sndr_db(quantised_sine(13, noise_lsb=1.0), 13) == pytest.approx(expected, abs=0.5)


def test_lower_level_lowers_sndr():
    assert spectrum.sndr_db(quantised_sine(13, level_dbfs=-7.0), 13) == pytest.approx(54.96, abs=0.6)


def test_wrong_bin_is_no_signal():
    assert spectrum.sndr_db(quantised_sine(13), 15) < -20


def test_nyquist_bin():
    assert spectrum.sndr_db(quantised_sine(499), 499) == pytest.approx(60.96, abs=0.6)


@pytest.mark.parametrize("bin_index", [0, 16, 512, 600])
def test_incoherent_or_outside_bin_fails(bin_index):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantised_sine(13), bin_index)


def test_bad_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(quantised_sine(13)[:1023], 13)
    codes = quantised_sine(13)
    codes[7] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(codes, 13)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.full(POINTS, 512.0), 13)


def test_full_scale_spectrum_level():
    level = spectrum.spectrum_dbfs(quantised_sine(13))
    assert level[13] == pytest.approx(-1.0, abs=0.05)


# --------------------------------------------------------------------------
# Histogram
# --------------------------------------------------------------------------

def ramp(counts):
    return np.repeat(np.arange(1024), counts)


def test_ideal_ramp():
    dnl, inl, missing = spectrum.linearity(ramp(np.full(1024, 16)))
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9
    assert missing == 0


@pytest.mark.parametrize("wide,narrow", [(300, 301), (301, 300)])
def test_wide_and_missing_code(wide, narrow):
    counts = np.full(1024, 16)
    counts[wide], counts[narrow] = 32, 0
    dnl, inl, missing = spectrum.linearity(ramp(counts))
    assert missing == 1
    assert dnl[wide - 1] == pytest.approx(1.0, abs=1e-6)
    assert dnl[narrow - 1] == pytest.approx(-1.0, abs=1e-6)
    assert np.max(np.abs(dnl)) == pytest.approx(1.0, abs=1e-6)
    assert np.max(np.abs(inl)) == pytest.approx(1.0, abs=0.01)


def test_bowed_transfer():
    # code widths 1 + 0.2 cos, so the edges bow by 0.2 * 1022 / (2 pi) LSB
    index = np.arange(1, 1023)
    counts = np.full(1024, 40)
    counts[1:1023] = np.round(40 * (1 + 0.2 * np.cos(2 * np.pi * (index - 1) / 1022))).astype(int)
    _, inl, _ = spectrum.linearity(ramp(counts))
    assert np.max(np.abs(inl)) == pytest.approx(0.2 * 1022 / (2 * np.pi), rel=0.05)


def test_bad_ramps_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.linearity(np.array([], dtype=int))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.linearity(ramp(np.full(1024, 16))[16:])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.linearity(np.append(ramp(np.full(1024, 16)), 1024))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.linearity(ramp(np.full(1024, 2)))
