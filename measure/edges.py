# ==========================================================================
# edges.py    Window edge codes, delta against full
# ==========================================================================
"""The bench converts an anchor and the four inputs next to the edges of the
kept range on the delta path, then the four edge inputs again in full
searches. The codes of the same input are compared, and a path other than
the one the input calls for is counted."""

import argparse

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS

# conversions of the first pass that meet the edges, in the order of the second
EDGE_CONVERSIONS = [1, 2, 4, 5]
FIRST_PASS = 6


def compare(found, vref):
    if len(found) != FIRST_PASS + len(EDGE_CONVERSIONS):
        raise adc.RecordError(f"{len(found)} conversions, "
                              f"{FIRST_PASS + len(EDGE_CONVERSIONS)} expected")
    first, second = found[:FIRST_PASS], found[FIRST_PASS:]
    if first[0]["path"] != "full":
        raise adc.RecordError("the sequence does not start with a full conversion")
    if any(c["path"] != "full" for c in second):
        raise adc.RecordError("a full_only conversion took another path")
    misses, previous = 0, None
    for conversion in first:
        misses += int(conversion["path"] != adc.expected_path(previous, conversion["vin"], vref))
        previous = conversion["code"]
    worst = max(abs(first[index]["code"] - full["code"])
                for index, full in zip(EDGE_CONVERSIONS, second))
    return worst, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    vref = adc.vref_value()
    try:
        found = adc.complete_conversions(args.record or adc.record_path("edges.txt"), NAMES)
        worst, misses = compare(found, vref)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.print_conversions(found)
    adc.report("max_diff_lsb", worst)
    adc.report("path_misses", misses)


if __name__ == "__main__":
    main()
