# ==========================================================================
# sleep.py    Power-down current from the supply and the reference
# ==========================================================================
"""Average current drawn from vdda and vref over the last microsecond of the
record, which must lie wholly in power-down, at least 1 us after en fell."""

import argparse

import numpy as np

import adc

NAMES = ["v(en)", "i(vdda)", "i(vref)"]
SETTLE_S = 1e-6
WINDOW_S = 1e-6


def sleep_current(record):
    time, enable = record["time"], record["v(en)"]
    level = np.max(enable) / 2
    if level < 0.25:
        raise adc.RecordError("en never went high")
    falls = adc.crossings(time, enable, level, rising=False)
    if len(falls) != 1:
        raise adc.RecordError(f"{len(falls)} en falls, 1 expected")
    start, stop = time[-1] - WINDOW_S, time[-1]
    if start < falls[0] + SETTLE_S:
        raise adc.RecordError("the current window starts less than 1 us after en fell")
    if np.any(enable[time >= falls[0] + 1e-9] > level):
        raise adc.RecordError("en rises again")
    # current into the positive terminal is negative while the source delivers
    supply = -adc.average(record, "i(vdda)", start, stop)
    reference = -adc.average(record, "i(vref)", start, stop)
    return supply, reference


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=None)
    args = parser.parse_args()
    try:
        record = adc.read_record(args.record or adc.record_path("sleep.txt"), NAMES)
        supply, reference = sleep_current(record)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.report("i_vdda_ua", supply * 1e6)
    adc.report("i_vref_ua", reference * 1e6)
    adc.report("i_ua", (supply + reference) * 1e6)


if __name__ == "__main__":
    main()
