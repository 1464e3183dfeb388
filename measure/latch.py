# ==========================================================================
# latch.py    Regeneration time and decisions of the latch
# ==========================================================================
"""The input changes sign while the strobe is low, so q must switch after
every strobe edge but the first. Regeneration is the time from the strobe's
rising mid-supply crossing to q's, and the figure is the worse sign."""

import argparse

import adc

NAMES = ["v(strobe)", "v(q)", "v(inp)", "v(inm)"]
SMALLEST_INPUT = 1e-3


def decisions(record, level):
    """One entry for each strobe pulse: input sign, result and q's delay."""
    time, strobe, q = record["time"], record["v(strobe)"], record["v(q)"]
    rises = adc.crossings(time, strobe, level, rising=True)
    falls = adc.crossings(time, strobe, level, rising=False)
    found = []
    for index, edge in enumerate(rises):
        ends = falls[falls > edge]
        if len(ends) == 0:
            break
        end = ends[0]
        difference = adc.value_at(record, "v(inp)", edge) - adc.value_at(record, "v(inm)", edge)
        if abs(difference) < SMALLEST_INPUT:
            raise adc.RecordError(f"input of {difference * 1e3:.3f} mV at the strobe at {edge * 1e9:.2f} ns")
        high = difference > 0
        right = (adc.value_at(record, "v(q)", end) > level) == high
        delay = None
        if index > 0 and high != found[-1]["high"]:
            inside = (time >= edge) & (time <= end)
            switched = adc.crossings(time[inside], q[inside], level, rising=high)
            if len(switched):
                delay = switched[0] - edge
        found.append({"edge": edge, "high": high, "right": right, "delay": delay})
    return found


def figures(found):
    timed = found[1:]
    if not any(item["high"] for item in timed) or all(item["high"] for item in timed):
        raise adc.RecordError("the record needs timed decisions of both signs")
    decide_ok = int(all(item["right"] for item in found))
    late = [item for item in timed if item["delay"] is None]
    if late:
        return decide_ok, None, f"q did not switch after the strobe at {late[0]['edge'] * 1e9:.2f} ns"
    rise = max(item["delay"] for item in timed if item["high"]) * 1e9
    fall = max(item["delay"] for item in timed if not item["high"]) * 1e9
    return decide_ok, (max(rise, fall), rise, fall), None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    vdd = adc.supply_value()
    try:
        record = adc.read_record(args.record or adc.record_path("latch.txt"), NAMES)
        decide_ok, times, problem = figures(decisions(record, vdd / 2))
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.report("decide_ok", decide_ok)
    if problem:
        adc.fail(problem)
    worst, rise, fall = times
    adc.report("regen_ns", worst)
    adc.report("regen_rise_ns", rise)
    adc.report("regen_fall_ns", fall)


if __name__ == "__main__":
    main()
