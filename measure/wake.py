# ==========================================================================
# wake.py    Codes after wake-up against a settled code
# ==========================================================================
"""The bench converts a settled input twice, then wakes twice, 500 ns after
en rises each time: first with the kept MSBs invalid (full search), then with
them kept (delta). Both wake codes are compared with the last settled one."""

import argparse

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS


def compare(found):
    if len(found) != 4:
        raise adc.RecordError(f"{len(found)} conversions, 4 expected")
    settled, after_reset, after_sleep = found[1], found[2], found[3]
    if after_reset["path"] != "full":
        raise adc.RecordError("the wake after reset did not take the full path")
    worst = max(abs(after_reset["code"] - settled["code"]),
                abs(after_sleep["code"] - settled["code"]))
    return worst, int(after_sleep["path"] == "delta")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    try:
        record = adc.read_record(args.record or adc.record_path("wake.txt"), NAMES)
        found, abandoned = adc.conversions(record)
        if abandoned:
            raise adc.RecordError(f"{len(abandoned)} abandoned conversions")
        worst, kept = compare(found)
    except adc.RecordError as error:
        adc.fail(str(error))
    for index, conversion in enumerate(found):
        print(f"conversion {index}: code {conversion['code']}, path {conversion['path']}")
    adc.report("max_diff_lsb", worst)
    adc.report("delta_after_wake", kept)


if __name__ == "__main__":
    main()
