# ==========================================================================
# noise.py    Comparator input noise from .noise and the decision window
# ==========================================================================
import argparse

import numpy as np

import adc

SPECTRUM = ["inoise_spectrum", "onoise_spectrum"]
WINDOW = ["v(xcmp.outp)", "v(xcmp.outm)", "v(xcmp.xpre.eq)", "v(strobe)",
          "v(xcmpw.outp)", "v(xcmpw.outm)", "v(xcmpw.xpre.eq)"]
LATCH_SPECTRUM = ["inoise_spectrum", "pre_cm", "lcm", "lm", "lp", "xm", "xp"]
LATCH_WINDOW = ["v(lstb)", "v(xlat.xm)", "v(xlat.xp)", "v(xlat.lm)", "v(xlat.lp)"]
PERIOD_S = 62.5e-9

# The SNDR record is 1024 samples at 1 MS/s, so noise below its bin width
# moves no more than an offset does.
LOW_HZ = 1e3
HIGH_HZ = 10e9

# latch hold and integration window, V
BALANCE_V = 5e-3
LEVEL_V = 1e-3
CURRENT_V = 1e-3
HOLD_V = 0.25
OPEN_V = 0.05
CLOSE_V = 0.2


def window(record, step, comparator="xcmp"):
    """Decision window and integrated gain of the last full cycle."""
    time = record["time"]
    strobe, equalize = record["v(strobe)"], record[f"v({comparator}.xpre.eq)"]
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
    output = record[f"v({comparator}.outp)"] - record[f"v({comparator}.outm)"]
    gain = float(np.interp(strobes[-1], time, output)) / step
    if gain < 1:
        raise adc.RecordError(f"integrated gain {gain:.3g} of {comparator}, below 1 or of the wrong sign")
    return length, gain


# --------------------------------------------------------------------------
# Latch
# --------------------------------------------------------------------------

def balance(spectrum):
    """Checks that the latch under .noise sat at its strobe-edge point."""
    level = {name: float(np.median(spectrum[name])) for name in LATCH_SPECTRUM[1:]}
    if abs(level["lcm"] - level["pre_cm"]) > LEVEL_V:
        raise adc.RecordError(f"latch inputs at {level['lcm']:.4f} V, pre-amplifier "
                              f"output common mode {level['pre_cm']:.4f} V")
    for left, right in (("lm", "lp"), ("xm", "xp")):
        if abs(level[left] - level[right]) > BALANCE_V:
            raise adc.RecordError(f"latch not balanced: {left} {level[left]:.4f} V, "
                                  f"{right} {level[right]:.4f} V")

    # lm carries no current, so the drop from lm to xm is the input pair's
    # current through its hold resistor
    drop = level["lm"] - level["xm"]
    if drop < CURRENT_V:
        raise adc.RecordError(f"latch input pair off: xm {level['xm']:.4f} V, lm {level['lm']:.4f} V")
    if drop > HOLD_V:
        raise adc.RecordError(f"latch not held at the strobe edge: xm {level['xm']:.4f} V, "
                              f"lm {level['lm']:.4f} V")
    return level


def integration(record):
    """Integration time of the latch at its last strobe, and its decision."""
    time = record["time"]
    strobe = record["v(lstb)"]
    high = float(np.max(strobe))
    if high < 0.5:
        raise adc.RecordError("latch strobe missing")
    strobes = adc.crossings(time, strobe, high / 2, rising=True)
    if len(strobes) == 0:
        raise adc.RecordError("latch strobe never rises")
    after = time >= strobes[-1]
    time = time[after]
    tail = (record["v(xlat.xm)"][after] + record["v(xlat.xp)"][after]) / 2
    output = (record["v(xlat.lm)"][after] + record["v(xlat.lp)"][after]) / 2
    opens = adc.crossings(time, tail, high - OPEN_V, rising=False)
    if len(opens) == 0:
        raise adc.RecordError("xm and xp never fall after the latch strobe")
    closes = adc.crossings(time, output, high - CLOSE_V, rising=False)
    closes = closes[closes > opens[0]]
    if len(closes) == 0:
        raise adc.RecordError("lm and lp never fall after the latch strobe")
    length = float(closes[0] - opens[0])
    if not 0 < length < PERIOD_S / 2:
        raise adc.RecordError(f"latch integration time of {length * 1e9:.3g} ns")

    # the positive input step must leave lm low and lp high
    decision = record["v(xlat.lp)"][-1] - record["v(xlat.lm)"][-1]
    if decision < high / 2:
        raise adc.RecordError(f"latch ends with lp - lm = {decision:.3f} V, not resolved high")
    return length


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def integrate(frequency, density):
    keep = frequency >= LOW_HZ
    return float(np.trapezoid(density[keep] ** 2, frequency[keep]))


def check_span(spectrum):
    frequency = spectrum["frequency"]
    if frequency[0] > LOW_HZ * 1.01 or frequency[-1] < HIGH_HZ:
        raise adc.RecordError(f"spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")


def estimate(spectrum, length, gain, latch_spectrum, latch_length):
    check_span(spectrum)
    check_span(latch_spectrum)
    frequency = spectrum["frequency"]

    # The pre-amplifier settles well inside the window, so its whole output
    # noise reaches the strobe. The input-referred density through the
    # window's sinc response is printed beside it for comparison.
    settled = np.sqrt(integrate(frequency, spectrum["onoise_spectrum"])) / gain
    weight = np.sinc(frequency * length)
    windowed = np.sqrt(integrate(frequency, spectrum["inoise_spectrum"] * weight))

    # latch input noise through a boxcar of its integration time
    latch_frequency = latch_spectrum["frequency"]
    latch_weight = np.sinc(latch_frequency * latch_length)
    latch_input = np.sqrt(integrate(latch_frequency, latch_spectrum["inoise_spectrum"] * latch_weight))
    latch = latch_input / gain

    return {"vn_uv": 1e6 * float(np.hypot(settled, latch)),
            "vn_pre_uv": 1e6 * settled,
            "vn_sinc_uv": 1e6 * windowed,
            "vn_latch_uv": 1e6 * latch,
            "latch_in_uv": 1e6 * latch_input,
            "latch_t_ns": 1e9 * latch_length,
            "gain_int": gain,
            "window_ns": 1e9 * length}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectrum", default=None)
    parser.add_argument("--wbias-spectrum", default=None)
    parser.add_argument("--window", default=None)
    parser.add_argument("--latch-spectrum", default=None)
    parser.add_argument("--latch-window", default=None)
    parser.add_argument("--step", type=float, default=1e-3, help="input step of the transient, V")
    args = parser.parse_args()
    try:
        spectrum = adc.read_record(args.spectrum or adc.record_path("noise_spectrum.txt"),
                                   SPECTRUM, scale="frequency")
        wbias_spectrum = adc.read_record(args.wbias_spectrum or adc.record_path("noise_wbias_spectrum.txt"),
                                         SPECTRUM, scale="frequency")
        record = adc.read_record(args.window or adc.record_path("noise_window.txt"), WINDOW)
        latch_spectrum = adc.read_record(args.latch_spectrum or adc.record_path("latch_spectrum.txt"),
                                         LATCH_SPECTRUM, scale="frequency")
        latch_record = adc.read_record(args.latch_window or adc.record_path("latch_window.txt"),
                                       LATCH_WINDOW)
        length, gain = window(record, args.step)
        balance(latch_spectrum)
        latch_length = integration(latch_record)
        figures = estimate(spectrum, length, gain, latch_spectrum, latch_length)

        # window bias, with the latch term of the boosted level's held latch
        length, gain = window(record, args.step, "xcmpw")
        at_window = estimate(wbias_spectrum, length, gain, latch_spectrum, latch_length)
    except adc.RecordError as error:
        adc.fail(str(error))
    for name in ("vn_uv", "vn_pre_uv", "vn_sinc_uv", "vn_latch_uv", "latch_in_uv",
                 "latch_t_ns", "gain_int", "window_ns"):
        adc.report(name, figures[name])
    adc.report("vn_window_uv", at_window["vn_uv"])
    adc.report("vn_window_pre_uv", at_window["vn_pre_uv"])
    adc.report("vn_window_sinc_uv", at_window["vn_sinc_uv"])
    adc.report("gain_window", at_window["gain_int"])


if __name__ == "__main__":
    main()
