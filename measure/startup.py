# ==========================================================================
# startup.py    Bias settling after a supply ramp, enable and boost
# ==========================================================================
import argparse

import numpy as np

import adc

NAMES = ["v(vdda)", "v(en)", "v(boost)", "i(vmeter)", "i(vpre)"]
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
    """Ramp end, the two enable cycles and the boost edge, in seconds."""
    time, vdda = record["time"], record["v(vdda)"]
    final = float(np.max(vdda))
    if final < 0.5:
        raise adc.RecordError("vdda never rose")
    reached = np.nonzero(vdda >= final * (1 - 1e-4))[0]
    ramp_end = float(time[reached[0]])
    falls = adc.crossings(time, record["v(en)"], final / 2, rising=False)
    rises = adc.crossings(time, record["v(en)"], final / 2, rising=True)
    rises = rises[rises > ramp_end]
    boosts = adc.crossings(time, record["v(boost)"], final / 2, rising=True)
    if len(falls) != 2 or len(rises) != 2:
        raise adc.RecordError(f"{len(falls)} falling and {len(rises)} rising en edges after the ramp, 2 each expected")
    if len(boosts) != 1:
        raise adc.RecordError(f"{len(boosts)} rising boost edges, 1 expected")
    order = [ramp_end, falls[0], rises[0], boosts[0], falls[1], rises[1], time[-1]]
    if any(later - earlier < 2 * WINDOW_S for earlier, later in zip(order, order[1:])):
        raise adc.RecordError("events out of order, too close together or record too short")
    if adc.value_at(record, "v(boost)", rises[0]) > final / 2:
        raise adc.RecordError("boost is high at the first enable")
    return {"ramp": ramp_end, "fall": float(falls[0]), "rise": float(rises[0]),
            "boost": float(boosts[0]), "boosted_fall": float(falls[1]),
            "boosted_rise": float(rises[1]), "end": float(time[-1])}


def settling(record, name, start, stop, reference, tolerance, floor, notes, label):
    """Settling time in ns; a current that never started counts as unsettled
    for its whole window, since it has no settled value to compare with."""
    time = record["time"]
    settled = settle_time(time, record[name], start, stop, reference, tolerance) if reference > floor else None
    if settled is None:
        notes.append(f"{label}: not settled within {(stop - start) * 1e9:.0f} ns")
        settled = stop - start
    return settled * 1e9


def measure(record, tolerance=0.02, floor=0.1e-6):
    time, bias, preamp = record["time"], record["i(vmeter)"], record["i(vpre)"]
    at = events(record)
    notes = []

    # Windows that end at an edge stop short of it, because the current
    # starts to move before the edge reaches its midpoint.
    before_fall = at["fall"] - GUARD_S
    before_boost = at["boost"] - GUARD_S
    before_boosted_fall = at["boosted_fall"] - GUARD_S

    # core, boost low
    reference = mean_over(time, bias, before_boost - WINDOW_S, before_boost)
    figures = {"i_bias_ua": reference * 1e6,
               "i_off_na": mean_over(time, bias, at["rise"] - GUARD_S - WINDOW_S, at["rise"] - GUARD_S) * 1e9}
    ripple = max(spread_over(time, bias, before_fall - WINDOW_S, before_fall),
                 spread_over(time, bias, before_boost - WINDOW_S, before_boost))
    figures["ripple_pct"] = 100 * ripple / abs(reference)
    figures["settle_ramp_ns"] = settling(record, "i(vmeter)", at["ramp"], before_fall, reference,
                                         tolerance, floor, notes, "settle_ramp_ns")
    figures["settle_en_ns"] = settling(record, "i(vmeter)", at["rise"], before_boost, reference,
                                       tolerance, floor, notes, "settle_en_ns")
    figures["settle_core_ns"] = max(figures["settle_ramp_ns"], figures["settle_en_ns"])

    # boost edge with the bias settled
    boosted = mean_over(time, preamp, before_boosted_fall - WINDOW_S, before_boosted_fall)
    figures["settle_edge_ns"] = settling(record, "i(vpre)", at["boost"], before_boosted_fall, boosted,
                                         tolerance, floor, notes, "settle_edge_ns")

    # enable with boost high, both the generator and the boosted tail
    end = at["end"]
    boosted_end = mean_over(time, preamp, end - WINDOW_S, end)
    bias_end = mean_over(time, bias, end - WINDOW_S, end)
    figures["i_boost_ua"] = boosted_end * 1e6
    figures["settle_boost_ns"] = max(
        settling(record, "i(vpre)", at["boosted_rise"], end, boosted_end, tolerance, floor, notes,
                 "settle_boost_ns, pre-amplifier"),
        settling(record, "i(vmeter)", at["boosted_rise"], end, bias_end, tolerance, floor, notes,
                 "settle_boost_ns, generator"))
    figures["settle_ns"] = max(figures["settle_core_ns"], figures["settle_boost_ns"])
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
    for name in ("settle_ns", "settle_core_ns", "settle_boost_ns", "settle_ramp_ns", "settle_en_ns",
                 "settle_edge_ns", "i_bias_ua", "i_boost_ua", "i_off_na", "ripple_pct"):
        adc.report(name, figures[name])


if __name__ == "__main__":
    main()
