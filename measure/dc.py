# ==========================================================================
# dc.py    DC inputs against the best-fit ideal quantiser
# ==========================================================================

import argparse

import numpy as np

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    parser.add_argument("--conversions", type=int, required=True)
    args = parser.parse_args()
    vref = adc.vref_value()
    try:
        record = adc.read_record(args.record or adc.record_path("dc.txt"), NAMES)
        found, abandoned = adc.conversions(record)
        if len(found) != args.conversions or abandoned:
            raise adc.RecordError(f"{len(found)} conversions and {len(abandoned)} abandoned, "
                                  f"{args.conversions} expected")
        if any(c["path"] != "full" for c in found):
            raise adc.RecordError("a conversion in full_only mode did not take the full path")
        errors = adc.fit_errors([c["vin"] for c in found], [c["code"] for c in found], vref)
    except adc.RecordError as error:
        adc.fail(str(error))
    for conversion, error in zip(found, errors):
        print(f"input {conversion['vin']:.5f} V, code {conversion['code']}, error {error:+.2f} LSB")
    adc.report("max_err_lsb", float(np.max(np.abs(errors))))


if __name__ == "__main__":
    main()
