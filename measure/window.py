# ==========================================================================
# window.py    Window-bias decisions and the hand-over to boost
# ==========================================================================
"""Each trial of the window bench starts two cycles before wbias rises.
Its inputs are decided at cycles 3.5, 4.5 and 5.5 of the trial, at the
window bias until the hand-over edge and boosted after it."""

import numpy as np

import adc

NAMES = ["v(q)", "v(top)", "v(ref)", "v(wbias)", "v(boost)"]
PERIOD_S = 62.5e-9
LSB_V = 0.41e-3
BIG_V = 0.5

# inputs of each trial at cycles 3, 4 and 5, in LSB or as the large step
# Trial 0 has none and is not judged.
TRIALS = [(0, 0, 0), (1, -1, 1), (-1, 1, -1), (1, "+big", -1), (-1, "-big", 1)]
DECISION_CYCLES = (3, 4, 5)
# q is read just before the strobe falls, 61.5 ns into the cycle
READ_S = 61.5e-9
EDGE_S = 3e-9


def input_volts(value):
    if value == "+big":
        return BIG_V
    if value == "-big":
        return -BIG_V
    return value * LSB_V


def trial_starts(record, level):
    time = record["time"]
    wakes = adc.crossings(time, record["v(wbias)"], level, rising=True)
    if len(wakes) != len(TRIALS):
        raise adc.RecordError(f"{len(wakes)} trials in the record, {len(TRIALS)} expected")
    return wakes - 2 * PERIOD_S


def handover(record, start, level):
    """Edge of the trial at which wbias falls and boost rises, 4 or 5."""
    time = record["time"]
    ends = adc.crossings(time, record["v(wbias)"], level, rising=False)
    boosts = adc.crossings(time, record["v(boost)"], level, rising=True)
    ends, boosts = ends[ends > start], boosts[boosts > start]
    if len(ends) == 0 or len(boosts) == 0:
        raise adc.RecordError(f"no hand-over in the trial at {start * 1e9:.1f} ns")
    if abs(ends[0] - boosts[0]) > EDGE_S:
        raise adc.RecordError(f"wbias falls at {ends[0] * 1e9:.1f} ns and boost rises at "
                              f"{boosts[0] * 1e9:.1f} ns")
    edge = (boosts[0] - start) / PERIOD_S
    if min(abs(edge - 4), abs(edge - 5)) > 0.1:
        raise adc.RecordError(f"hand-over at cycle {edge:.2f} of a trial, 4 or 5 expected")
    return int(round(edge))


def figures(record, vdd):
    level = vdd / 2
    starts = trial_starts(record, level)
    right, window_right, handover_right, smallest = [], [], [], []
    kick = None
    for number, (start, inputs) in enumerate(zip(starts, TRIALS)):
        edge = handover(record, start, level)
        at = [start + cycle * PERIOD_S + READ_S for cycle in DECISION_CYCLES]
        if number == 0:
            # kick across the hand-over, with both holds floating and no input
            before = start + edge * PERIOD_S - 1e-9
            after = at[DECISION_CYCLES.index(edge)]
            top = [adc.value_at(record, "v(top)", t) for t in (before, after)]
            ref = [adc.value_at(record, "v(ref)", t) for t in (before, after)]
            kick = ((top[1] + ref[1]) / 2 - (top[0] + ref[0]) / 2,
                    (top[1] - ref[1]) - (top[0] - ref[0]))
            continue
        for cycle, value, when in zip(DECISION_CYCLES, inputs, at):
            applied = adc.value_at(record, "v(top)", when) - adc.value_at(record, "v(ref)", when)
            expected = input_volts(value) > 0
            found = adc.value_at(record, "v(q)", when) > level
            bias = "window" if cycle < edge else "boost"
            print(f"trial {number} cycle {cycle}.5 at {bias}: input {applied * 1e3:+.3f} mV, "
                  f"q {'high' if found else 'low'}, expected {'high' if expected else 'low'}")
            right.append(found == expected)
            if bias == "window":
                window_right.append(found == expected)
            if cycle == edge:
                handover_right.append(found == expected)
            if isinstance(value, int):
                smallest.append(abs(applied))
    if not window_right or not handover_right:
        raise adc.RecordError("no decision at the window bias or after the hand-over")
    return {"decide_ok": int(all(right)),
            "window_ok": int(all(window_right)),
            "handover_ok": int(all(handover_right)),
            "handover_edge": float(edge),
            "input_min_uv": 1e6 * float(np.min(smallest)),
            "kick_cm_mv": 1e3 * kick[0],
            "kick_diff_uv": 1e6 * kick[1]}


def main():
    adc.post("window.txt", NAMES, figures, adc.supply_value())


if __name__ == "__main__":
    main()
