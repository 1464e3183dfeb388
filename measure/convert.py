# ==========================================================================
# convert.py    Step sequence codes, paths and top-plate range
# ==========================================================================
"""Post script of the convert bench. A failure is a code more than 1 LSB from
the best-fit ideal quantiser, a path other than the step calls for, or a
conversion that never came."""

import argparse

import numpy as np

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(xadc.top)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS


def judge(found, vref):
    errors = adc.fit_errors([c["vin"] for c in found], [c["code"] for c in found], vref)
    failures = 0
    previous = None
    lines = []
    for index, (conversion, error) in enumerate(zip(found, errors)):
        want = adc.expected_path(previous, conversion["vin"], vref)
        bad = abs(error) > 1 or conversion["path"] != want
        failures += int(bad)
        lines.append(f"conversion {index}: input {conversion['vin']:.5f} V, code {conversion['code']}, "
                     f"path {conversion['path']} (expected {want}), error {error:+.2f} LSB"
                     + (", FAILED" if bad else ""))
        previous = conversion["code"]
    return failures, float(np.max(np.abs(errors))), lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--conversions", type=int, required=True)
    args = parser.parse_args()
    vref = adc.vref_value()
    try:
        record = adc.read_record(args.record or adc.record_path("convert.txt"), NAMES)
        found, abandoned = adc.conversions(record)
        if len(found) < 2:
            raise adc.RecordError(f"only {len(found)} conversions")
        failures, worst, lines = judge(found, vref)
    except adc.RecordError as error:
        adc.fail(str(error))

    # an abandoned conversion is one failure, not also a missing one
    started = len(found) + len(abandoned)
    failures += len(abandoned) + max(0, args.conversions - started)
    failures += max(0, len(found) - args.conversions)
    for line in lines:
        print(line)
    start = found[0]["sample_s"]
    top = record["v(xadc.top)"][record["time"] >= start]
    adc.report("failures", failures)
    adc.report("max_err_lsb", worst)
    adc.report("top_min_v", float(np.min(top)))
    adc.report("top_max_v", float(np.max(top)))


if __name__ == "__main__":
    main()
