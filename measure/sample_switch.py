# ==========================================================================
# sample_switch.py    On-resistance and track error of the input switch
# ==========================================================================
"""The bench sweeps the closed switch from 0 to 0.9 V with 1 uA through it,
then tracks a slow and a fast sine that both cross mid-scale rising at the
sampling instant."""

import argparse

import adc

RON_NAMES = ["v(dc_in)", "v(dc_vs)"]
TRACK_NAMES = ["v(slow_src)", "v(slow_vs)", "v(fast_src)", "v(fast_vs)"]
TEST_CURRENT = 1e-6
SWEEP = (0.0, 0.9)
SAMPLE_TIME = 300e-9


def resistance(record):
    """Switch resistance at each point of the sweep."""
    return (record["v(dc_in)"] - record["v(dc_vs)"]) / TEST_CURRENT


def on_resistance(record):
    sweep = record["v-sweep"]
    if sweep[0] > SWEEP[0] + 1e-6 or sweep[-1] < SWEEP[1] - 1e-6:
        raise adc.RecordError(f"sweep covers {sweep[0]:.3f} to {sweep[-1]:.3f} V only")
    ron = resistance(record)
    return float(ron.max()), float(ron.min())


def track_error(record, name, vref):
    ideal = adc.value_at(record, f"v({name}_src)", SAMPLE_TIME)
    held = adc.value_at(record, f"v({name}_vs)", SAMPLE_TIME)
    return (held - ideal) / (vref / 1024)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ron", default=None)
    parser.add_argument("--track", default=None)
    args = parser.parse_args()
    vref = adc.vref_value()
    try:
        ron = adc.read_record(args.ron or adc.record_path("sample_switch_ron.txt"),
                              RON_NAMES, scale="v-sweep")
        track = adc.read_record(args.track or adc.record_path("sample_switch_track.txt"),
                                TRACK_NAMES)
        ron_max, ron_min = on_resistance(ron)
        slow = track_error(track, "slow", vref)
        fast = track_error(track, "fast", vref)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.report("ron_max_ohm", ron_max)
    adc.report("ron_min_ohm", ron_min)
    adc.report("track_err_lsb_slow", abs(slow))
    adc.report("track_err_lsb_fast", abs(fast))
    adc.report("track_signed_lsb_slow", slow)
    adc.report("track_signed_lsb_fast", fast)


if __name__ == "__main__":
    main()
