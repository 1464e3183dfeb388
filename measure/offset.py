# ==========================================================================
# offset.py    Comparator trip point from a clocked binary search
# ==========================================================================
import argparse

import numpy as np

import adc

NAMES = ["v(top)", "v(ref)", "v(strobe)", "v(q)"]

# q is read this long after each strobe edge, after regeneration and before
# the input moves again
READ_DELAY_S = 10e-9


def decisions(record, skip):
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


def trip_point(inputs, ones, tolerance):
    """Middle of the narrowest bracket between a 0 and a 1 decision, which
    must be under the tolerance too."""
    if ones.all() or not ones.any():
        raise adc.RecordError("every decision is the same, the trip point is outside the search")
    lowest_one = float(np.min(inputs[ones]))
    highest_zero = float(np.max(inputs[~ones]))
    if highest_zero - lowest_one > tolerance:
        raise adc.RecordError(f"decisions disagree by {(highest_zero - lowest_one) * 1e6:.1f} uV")
    bracket = abs(lowest_one - highest_zero)
    if bracket > tolerance:
        raise adc.RecordError(f"the search ends on a bracket of {bracket * 1e6:.1f} uV")
    return (lowest_one + highest_zero) / 2, bracket


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--skip", type=int, default=0, help="decisions left out at the start")
    parser.add_argument("--tolerance-uv", type=float, default=20)
    args = parser.parse_args()
    try:
        record = adc.read_record(args.record or adc.record_path("offset.txt"), NAMES)
        inputs, ones = decisions(record, args.skip)
        trip, bracket = trip_point(inputs, ones, args.tolerance_uv * 1e-6)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.report("vos_mv", trip * 1e3)
    adc.report("bracket_uv", bracket * 1e6)


if __name__ == "__main__":
    main()
