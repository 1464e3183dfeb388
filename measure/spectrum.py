# ==========================================================================
# spectrum.py    SNDR of a coherent record, code histogram
# ==========================================================================
import math

import numpy as np


class SpectrumError(Exception):
    pass


# --------------------------------------------------------------------------
# Coherent sine
# --------------------------------------------------------------------------

def power_spectrum(codes):
    """One-sided power of each bin, DC removed, no window."""
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or len(samples) % 2:
        raise SpectrumError(f"{samples.size} codes, an even record of at least 16 expected")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("codes are not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, signal_bin):
    """Signal against every other bin but DC, for a coherent sine."""
    length = len(codes)
    if not 0 < signal_bin < length // 2 or math.gcd(signal_bin, length) != 1:
        raise SpectrumError(f"bin {signal_bin} of {length} is not coherent")
    power = power_spectrum(codes)
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise SpectrumError("no signal in its bin")
    if rest <= 0:
        raise SpectrumError("no noise, the record is not a quantised sine")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(codes, full_scale_codes=1024):
    """Bin powers against a full-scale sine, for plots."""
    power = power_spectrum(codes)
    full_scale = (full_scale_codes / 2) ** 2 * len(codes) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


# --------------------------------------------------------------------------
# Ramp histogram
# --------------------------------------------------------------------------

def linearity(codes, bits=10):
    """DNL and INL of every inner code from a full-scale ramp histogram.

    The end codes collect the over-range and are left out. INL is the code
    edge against a best-fit line, as the converter rows fit gain and offset."""
    top = 2 ** bits - 1
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError("no codes")
    if np.any(values < 0) or np.any(values > top) or np.any(values != np.round(values)):
        raise SpectrumError("a code outside 0 to full scale")
    counts = np.bincount(values.astype(int), minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise SpectrumError("the ramp does not reach both ends of the range")
    inner = counts[1:top].astype(float)
    mean = inner.mean()
    if mean < 4:
        raise SpectrumError(f"{mean:.1f} hits a code, at least 4 expected")
    dnl = inner / mean - 1
    edges = np.concatenate(([0.0], np.cumsum(inner / mean)))
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    inl = edges - (slope * index + offset)
    missing = int(np.count_nonzero(inner == 0))
    return dnl, inl, missing
