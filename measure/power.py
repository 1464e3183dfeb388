# ==========================================================================
# power.py    Analog supply power, full and delta mode
# ==========================================================================
"""Average vdda power over whole conversions, from one sampling edge to the
next, in full_only mode and in delta mode at the same input. At 1 MS/s the
energy ratio equals the power ratio."""

import argparse

import adc

NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)", "i(vdda)"] + adc.CODE_BITS


def powers(record, found, vdd):
    full = [c for c in found if c["path"] == "full"]
    delta = [c for c in found if c["path"] == "delta"]
    if len(full) < 3 or len(delta) < 3:
        raise adc.RecordError(f"{len(full)} full and {len(delta)} delta conversions, 3 of each needed")
    # skip the first of each mode, which follows the mode change
    # current into the positive terminal is negative while the source delivers
    full_w = -vdd * adc.average(record, "i(vdda)", full[1]["sample_s"], full[-1]["sample_s"])
    delta_w = -vdd * adc.average(record, "i(vdda)", delta[1]["sample_s"], delta[-1]["sample_s"])
    if full_w <= 0 or delta_w <= 0:
        raise adc.RecordError("the supply delivers nothing")
    return full_w, delta_w


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    try:
        vdd = float(adc.os.environ["SIGNOFF_VDD"])
        record = adc.read_record(args.record or adc.record_path("power.txt"), NAMES)
        found, abandoned = adc.conversions(record)
        if abandoned:
            raise adc.RecordError(f"{len(abandoned)} abandoned conversions")
        full_w, delta_w = powers(record, found, vdd)
    except KeyError:
        adc.fail("SIGNOFF_VDD is not set")
    except (adc.RecordError, ValueError) as error:
        adc.fail(str(error))
    adc.report("full_uw", full_w * 1e6)
    adc.report("delta_uw", delta_w * 1e6)
    adc.report("delta_ratio", delta_w / full_w)


if __name__ == "__main__":
    main()
