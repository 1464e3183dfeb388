# ==========================================================================
# offset.py    Comparator trip points from two clocked binary searches
# ==========================================================================
import argparse

import numpy as np

import adc

NAMES = ["v(top)", "v(ref)", "v(strobe)", "v(q)"]

# q is read this long after each strobe edge, after regeneration and before
# the input moves again
READ_DELAY_S = 10e-9

# The window search starts from the boosted trip point with an eighth of
# its first step, so nine decisions end on a finer bracket than twelve.
BOOSTED = 12
WINDOW = 9
SETTLE = 1

# One LSB at the comparator is vref/1024 through the DAC's top-plate gain,
# model.gain_top at tt (0.473; 0.472 to 0.473 at the three corners).
LSB_V = 0.9 / 1024
GAIN_TOP = 0.473


def decisions(record, skip=0):
    """Differential input at each strobe and the decision that followed."""
    time, strobe, result = record["time"], record["v(strobe)"], record["v(q)"]
    high = float(np.max(strobe))
    if high < 0.5:
        raise adc.RecordError("strobe never rose")
    edges = adc.crossings(time, strobe, high / 2, rising=True)[skip:]
    edges = edges[edges + READ_DELAY_S <= time[-1]]
    if len(edges) < 4:
        raise adc.RecordError(f"{len(edges)} decisions, at least 4 expected")
    difference = record["v(top)"] - record["v(ref)"]
    inputs = np.interp(edges, time, difference)
    ones = np.interp(edges + READ_DELAY_S, time, result) > high / 2
    return inputs, ones


def searches(inputs, ones, boosted=BOOSTED, window=WINDOW, settle=SETTLE):
    """The boosted search and the window search, with the settling
    decisions between them left out."""
    expected = boosted + settle + window
    if len(inputs) != expected:
        raise adc.RecordError(f"{len(inputs)} decisions, {expected} expected")
    second = boosted + settle
    return (inputs[:boosted], ones[:boosted]), (inputs[second:], ones[second:])


def trip_point(inputs, ones, tolerance, memory):
    """Middle of the narrowest bracket between a 0 and a 1 decision, which
    must be under the tolerance too. Decisions may disagree by up to the
    memory, a 1 below a 0, because each decision carries a trace of the one
    before it."""
    if ones.all() or not ones.any():
        raise adc.RecordError("every decision is the same, the trip point is outside the search")
    lowest_one = float(np.min(inputs[ones]))
    highest_zero = float(np.max(inputs[~ones]))
    disagreement = max(highest_zero - lowest_one, 0.0)
    if disagreement > memory:
        raise adc.RecordError(f"decisions disagree by {disagreement * 1e6:.1f} uV")
    bracket = abs(lowest_one - highest_zero)
    if bracket > tolerance and disagreement == 0:
        raise adc.RecordError(f"the search ends on a bracket of {bracket * 1e6:.1f} uV")
    return (lowest_one + highest_zero) / 2, bracket, disagreement


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--tolerance-uv", type=float, default=20)
    # a quarter of the pre-amplifier's recovery budget one cycle after a step
    parser.add_argument("--memory-uv", type=float, default=50)
    parser.add_argument("--gain-top", type=float, default=GAIN_TOP)
    args = parser.parse_args()
    if not 0 < args.gain_top < 1:
        adc.fail(f"top-plate gain {args.gain_top} is not between 0 and 1")
    try:
        record = adc.read_record(args.record or adc.record_path("offset.txt"), NAMES)
        boosted, window = searches(*decisions(record))
        trip, bracket, memory = trip_point(*boosted, args.tolerance_uv * 1e-6, args.memory_uv * 1e-6)
        trip_window, bracket_window, memory_window = trip_point(
            *window, args.tolerance_uv * 1e-6, args.memory_uv * 1e-6)
    except adc.RecordError as error:
        adc.fail(str(error))
    difference = trip_window - trip
    adc.report("vos_mv", trip * 1e3)
    adc.report("vos_window_mv", trip_window * 1e3)
    adc.report("vos_diff_mv", difference * 1e3)
    adc.report("diff_lsb", abs(difference) / (LSB_V * args.gain_top))
    adc.report("bracket_uv", max(bracket, bracket_window) * 1e6)
    adc.report("disagree_uv", max(memory, memory_window) * 1e6)


if __name__ == "__main__":
    main()
