# ==========================================================================
# delta.py    Delta codes against full codes on one ramp
# ==========================================================================
"""The bench runs a ramp twice: one full conversion and five delta
conversions, then the same ramp in full_only mode. Codes are compared in
order, and a conversion after the first that did not take the delta path is
counted as a fallback."""

import argparse

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS


def compare(found, per_pass):
    if len(found) != 2 * per_pass:
        raise adc.RecordError(f"{len(found)} conversions, {2 * per_pass} expected")
    first, second = found[:per_pass], found[per_pass:]
    if first[0]["path"] != "full":
        raise adc.RecordError("the ramp does not start with a full conversion")
    if any(c["path"] != "full" for c in second):
        raise adc.RecordError("a full_only conversion took another path")
    fallbacks = sum(c["path"] != "delta" for c in first[1:])
    worst = max(abs(a["code"] - b["code"]) for a, b in zip(first, second))
    return worst, fallbacks


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--per-pass", type=int, default=6)
    args = parser.parse_args()
    try:
        found = adc.complete_conversions(args.record or adc.record_path("delta.txt"), NAMES)
        worst, fallbacks = compare(found, args.per_pass)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.print_conversions(found)
    adc.report("max_diff_lsb", worst)
    adc.report("fallbacks", fallbacks)


if __name__ == "__main__":
    main()
