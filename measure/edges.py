# ==========================================================================
# edges.py    Window edge codes, delta against full
# ==========================================================================
"""The bench converts an anchor and the inputs next to the window edges with
delta conversions allowed, then the edge inputs again in full searches. The
codes of the same input are compared, and a path other than the one the
input calls for is counted."""

import argparse

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS

# conversions of the first pass that meet the edges, in the order of the second
EDGE_CONVERSIONS = [1, 2, 3, 4]
FIRST_PASS = 5


def own_path(previous_code, full_code):
    """Path that the input's own full code calls for, from the kept MSBs of
    the code before it."""
    low = 32 * (previous_code >> 5)
    return "delta" if low + 1 <= full_code <= low + 30 else "fallback"


def compare(found, vref, first_pass=FIRST_PASS, edges=EDGE_CONVERSIONS, own=False):
    """Worst code difference, path misses, and one row for each edge input.

    With own set, only the edge inputs are judged for their path, against
    their own full codes, so a part whose codes are offset is judged on its
    own kept range."""
    if len(found) != first_pass + len(edges):
        raise adc.RecordError(f"{len(found)} conversions, {first_pass + len(edges)} expected")
    if not edges or min(edges) < 1 or max(edges) >= first_pass:
        raise adc.RecordError("edge conversions must lie in the first pass, after the first")
    first, second = found[:first_pass], found[first_pass:]
    if first[0]["path"] != "full":
        raise adc.RecordError("the sequence does not start with a full conversion")
    if any(c["path"] != "full" for c in second):
        raise adc.RecordError("a full_only conversion took another path")
    misses = 0
    if not own:
        previous = None
        for conversion in first:
            misses += int(conversion["path"] != adc.expected_path(previous, conversion["vin"], vref))
            previous = conversion["code"]
    rows = []
    for index, full in zip(edges, second):
        conversion, previous = first[index], first[index - 1]["code"]
        want = own_path(previous, full["code"])
        if own:
            misses += int(conversion["path"] != want)
        rows.append({"vin": conversion["vin"], "code": conversion["code"], "path": conversion["path"],
                     "full": full["code"], "want": want,
                     "diff": conversion["code"] - full["code"]})
    worst = max(abs(row["diff"]) for row in rows)
    return worst, misses, rows


def parse_edges(text):
    try:
        return [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"unparsed edge list {text!r}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--first-pass", type=int, default=FIRST_PASS)
    parser.add_argument("--edges", type=parse_edges, default=EDGE_CONVERSIONS)
    parser.add_argument("--own", action="store_true", help="paths from each input's own full code")
    args = parser.parse_args()
    vref = adc.vref_value()
    try:
        found = adc.complete_conversions(args.record or adc.record_path("edges.txt"), NAMES)
        worst, misses, rows = compare(found, vref, args.first_pass, args.edges, args.own)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.print_conversions(found)
    for row in rows:
        print(f"edge input {row['vin']:.5f} V: {row['code']} ({row['path']}, {row['want']} expected), "
              f"full {row['full']}, difference {row['diff']:+d}")
    adc.report("max_diff_lsb", worst)
    adc.report("path_misses", misses)


if __name__ == "__main__":
    main()
