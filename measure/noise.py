# ==========================================================================
# noise.py    Comparator input noise from .noise and the decision window
# ==========================================================================
import argparse

import numpy as np

import adc

SPECTRUM = ["inoise_spectrum", "onoise_spectrum"]
WINDOW = ["v(xcmp.outp)", "v(xcmp.outm)", "v(xcmp.xpre.eq)", "v(strobe)"]
PERIOD_S = 62.5e-9

# The SNDR record is 1024 samples at 1 MS/s, so noise below its bin width
# moves no more than an offset does.
LOW_HZ = 1e3
HIGH_HZ = 10e9


def window(record, step):
    """Decision window and integrated gain of the last full cycle."""
    time = record["time"]
    strobe, equalize = record["v(strobe)"], record["v(xcmp.xpre.eq)"]
    high = float(np.max(strobe))
    if high < 0.5 or np.max(equalize) < high / 2:
        raise adc.RecordError("strobe or equalize pulse missing")
    strobes = adc.crossings(time, strobe, high / 2, rising=True)
    if len(strobes) < 2:
        raise adc.RecordError(f"{len(strobes)} strobes, 2 expected")
    ends = adc.crossings(time, equalize, high / 2, rising=False)
    ends = ends[ends < strobes[-1]]
    if len(ends) == 0:
        raise adc.RecordError("no equalize pulse before the last strobe")
    length = float(strobes[-1] - ends[-1])
    if not 0 < length < PERIOD_S:
        raise adc.RecordError(f"decision window of {length * 1e9:.1f} ns")
    output = record["v(xcmp.outp)"] - record["v(xcmp.outm)"]
    gain = float(np.interp(strobes[-1], time, output)) / step
    if gain < 1:
        raise adc.RecordError(f"integrated gain {gain:.3g}, below 1 or of the wrong sign")
    return length, gain


def integrate(frequency, density):
    keep = frequency >= LOW_HZ
    return float(np.trapezoid(density[keep] ** 2, frequency[keep]))


def estimate(spectrum, length, gain, latch_v):
    frequency = spectrum["frequency"]
    if frequency[0] > LOW_HZ * 1.01 or frequency[-1] < HIGH_HZ:
        raise adc.RecordError(f"spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    # The pre-amplifier settles well inside the window, so its whole output
    # noise reaches the strobe. The input-referred density through the
    # window's sinc response is printed beside it for comparison.
    settled = np.sqrt(integrate(frequency, spectrum["onoise_spectrum"])) / gain
    weight = np.sinc(frequency * length)
    windowed = np.sqrt(integrate(frequency, spectrum["inoise_spectrum"] * weight))
    latch = latch_v / gain
    return {"vn_uv": 1e6 * float(np.hypot(settled, latch)),
            "vn_pre_uv": 1e6 * settled,
            "vn_window_uv": 1e6 * windowed,
            "vn_latch_uv": 1e6 * latch,
            "gain_int": gain,
            "window_ns": 1e9 * length}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectrum", default=None)
    parser.add_argument("--window", default=None)
    parser.add_argument("--step", type=float, default=1e-3, help="input step of the transient, V")
    parser.add_argument("--latch-uv", type=float, default=2000, help="latch input noise bound, uV rms")
    args = parser.parse_args()
    try:
        spectrum = adc.read_record(args.spectrum or adc.record_path("noise_spectrum.txt"),
                                   SPECTRUM, scale="frequency")
        record = adc.read_record(args.window or adc.record_path("noise_window.txt"), WINDOW)
        length, gain = window(record, args.step)
        figures = estimate(spectrum, length, gain, args.latch_uv * 1e-6)
    except adc.RecordError as error:
        adc.fail(str(error))
    for name in ("vn_uv", "vn_pre_uv", "vn_window_uv", "vn_latch_uv", "gain_int", "window_ns"):
        adc.report(name, figures[name])


if __name__ == "__main__":
    main()
