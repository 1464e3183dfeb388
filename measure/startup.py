# ==========================================================================
# startup.py    Bias settling after a supply ramp and after enable
# ==========================================================================
import argparse

import numpy as np

import adc

NAMES = ["v(vdda)", "v(en)", "i(vmeter)"]
WINDOW_S = 500e-9
GUARD_S = 20e-9


def mean_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise adc.RecordError(f"too few points from {start * 1e9:.0f} to {stop * 1e9:.0f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def spread_over(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.ptp(value[inside]))


def settle_time(time, value, start, stop, reference, tolerance):
    """Time from start until value stays within tolerance of reference, or None."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    band = tolerance * abs(reference)
    outside = np.abs(v - reference) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    e0, e1 = abs(v[last] - reference) - band, abs(v[last + 1] - reference) - band
    crossing = t[last] + e0 * (t[last + 1] - t[last]) / (e0 - e1)
    return max(0.0, float(crossing - start))


def events(record):
    """Ramp end, enable fall and enable rise, in seconds."""
    time, vdda, enable = record["time"], record["v(vdda)"], record["v(en)"]
    final = float(np.max(vdda))
    if final < 0.5:
        raise adc.RecordError("vdda never rose")
    reached = np.nonzero(vdda >= final * (1 - 1e-4))[0]
    ramp_end = float(time[reached[0]])
    falls = adc.crossings(time, enable, final / 2, rising=False)
    rises = adc.crossings(time, enable, final / 2, rising=True)
    if len(falls) != 1:
        raise adc.RecordError(f"{len(falls)} falling en edges, 1 expected")
    rises = rises[rises > falls[0]]
    if len(rises) != 1:
        raise adc.RecordError(f"{len(rises)} rising en edges after the fall, 1 expected")
    if not ramp_end + WINDOW_S < falls[0] < rises[0] - WINDOW_S < time[-1] - 2 * WINDOW_S:
        raise adc.RecordError("events too close together or record too short")
    return ramp_end, float(falls[0]), float(rises[0])


def measure(record, tolerance=0.02, floor=0.1e-6):
    time, current = record["time"], record["i(vmeter)"]
    ramp_end, fall, rise = events(record)
    end = float(time[-1])
    reference = mean_over(time, current, end - WINDOW_S, end)
    figures = {"i_bias_ua": reference * 1e6,
               "i_off_na": mean_over(time, current, rise - GUARD_S - WINDOW_S, rise - GUARD_S) * 1e9}
    # Windows that end at an enable edge stop short of it, because the current
    # starts to move before the edge reaches its midpoint.
    before_fall = fall - GUARD_S
    ripple = max(spread_over(time, current, before_fall - WINDOW_S, before_fall),
                 spread_over(time, current, end - WINDOW_S, end))
    figures["ripple_pct"] = 100 * ripple / abs(reference)
    # A generator that never started has no settled current to compare with,
    # so both events count as unsettled for their whole windows.
    started = reference > floor
    notes = []
    for name, start, stop in (("settle_ramp_ns", ramp_end, before_fall), ("settle_en_ns", rise, end)):
        settled = settle_time(time, current, start, stop, reference, tolerance) if started else None
        if settled is None:
            notes.append(f"{name}: not settled within {(stop - start) * 1e9:.0f} ns")
            settled = stop - start
        figures[name] = settled * 1e9
    figures["settle_ns"] = max(figures["settle_ramp_ns"], figures["settle_en_ns"])
    return figures, notes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--tolerance", type=float, default=0.02)
    args = parser.parse_args()
    try:
        record = adc.read_record(args.record or adc.record_path("startup.txt"), NAMES)
        figures, notes = measure(record, args.tolerance)
    except adc.RecordError as error:
        adc.fail(str(error))
    for note in notes:
        print(note)
    for name in ("settle_ns", "settle_ramp_ns", "settle_en_ns", "i_bias_ua", "i_off_na", "ripple_pct"):
        adc.report(name, figures[name])


if __name__ == "__main__":
    main()
