# ==========================================================================
# sample_switch.py    On-resistance, track and held error of the input switch
# ==========================================================================
"""The bench sweeps the closed switch from 0 to 0.9 V with 1 uA through it,
tracks a slow and a fast sine that both cross mid-scale rising at the
sampling instant, holds five DC levels and five ramps through the same
levels, switches a copy on its own supply once, and takes the input load from
a small-signal run."""

import argparse
import os

import numpy as np

import adc

RON_NAMES = ["v(dc_in)", "v(dc_vs)"]
LEVELS = (0.05, 0.25, 0.45, 0.65, 0.85)
HELD_NAMES = [f"v(h{index + 1}_vs)" for index in range(len(LEVELS))]
RAMP_NAMES = [f"v(r{index + 1}_{node})" for node in ("src", "vs") for index in range(len(LEVELS))]
TRACK_NAMES = ["v(slow_src)", "v(slow_vs)", "v(fast_src)", "v(fast_vs)", "i(Vde)"] + HELD_NAMES + RAMP_NAMES
LOAD_NAMES = ["c_in_open", "c_in_closed"]
TEST_CURRENT = 1e-6
SWEEP = (0.0, 0.9)
SAMPLE_TIME = 300e-9
HELD_TIME = 355e-9
ENERGY_WINDOW = (0.0, 360e-9)

# a ramp must rise through its level at about the bench's 0.45 V/us
RAMP_SLOPE_MIN = 0.1e6


def level_name(level):
    """0.05 V as 0v05."""
    return f"{level:.2f}".replace(".", "v")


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


def bow(levels, errors):
    """Sag at mid-scale of the parabola fitted to the errors, against the
    chord through its ends; positive when the middle lies above."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or len(set(levels)) != len(levels):
        raise adc.RecordError("a bow needs three distinct levels")
    curvature = np.polyfit(levels, np.asarray(errors, dtype=float), 2)[0]
    half_span = (levels.max() - levels.min()) / 2
    return float(-curvature * half_span ** 2)


def held_errors(record, vref):
    """DC held error at each level after the switch opens, LSB."""
    return [(adc.value_at(record, name, HELD_TIME) - level) / (vref / 1024)
            for name, level in zip(HELD_NAMES, LEVELS)]


def lags(record):
    """Delay of the bus behind each ramp at the sampling instant, ns."""
    found = []
    for index, level in enumerate(LEVELS):
        source = f"v(r{index + 1}_src)"
        step = 1e-9
        slope = (adc.value_at(record, source, SAMPLE_TIME + step)
                 - adc.value_at(record, source, SAMPLE_TIME - step)) / (2 * step)
        if slope < RAMP_SLOPE_MIN:
            raise adc.RecordError(f"ramp {index + 1} rises at {slope * 1e-6:.3f} V/us at the sample")
        ideal = adc.value_at(record, source, SAMPLE_TIME)
        held = adc.value_at(record, f"v(r{index + 1}_vs)", SAMPLE_TIME)
        found.append((ideal - held) / slope * 1e9)
    return found


def drive_energy(record, vdd):
    """Energy from the driver's own supply over one close and one open, pJ."""
    energy = -vdd * adc.average(record, "i(Vde)", *ENERGY_WINDOW) * (ENERGY_WINDOW[1] - ENERGY_WINDOW[0])
    if energy <= 0:
        raise adc.RecordError(f"driver energy is {energy * 1e12:.3f} pJ")
    return energy * 1e12


def read_load(path):
    """name value lines of the small-signal run."""
    if not os.path.isfile(path):
        raise adc.RecordError(f"{path}: no such result")
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            try:
                name, value = words
                found[name] = float(value)
            except ValueError:
                raise adc.RecordError(f"{path}: unparsed line {line.strip()!r}") from None
    missing = [name for name in LOAD_NAMES if name not in found]
    if missing:
        raise adc.RecordError(f"{path}: missing {' '.join(missing)}")
    if not 0 < found["c_in_open"] < found["c_in_closed"]:
        raise adc.RecordError(f"{path}: input load open {found['c_in_open']:.3g} F, "
                              f"closed {found['c_in_closed']:.3g} F")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ron", default=None)
    parser.add_argument("--track", default=None)
    parser.add_argument("--load", default=None)
    args = parser.parse_args()
    vref = adc.vref_value()
    vdd = adc.supply_value()
    try:
        ron = adc.read_record(args.ron or adc.record_path("sample_switch_ron.txt"),
                              RON_NAMES, scale="v-sweep")
        track = adc.read_record(args.track or adc.record_path("sample_switch_track.txt"),
                                TRACK_NAMES)
        load = read_load(args.load or adc.record_path("sample_switch_load.txt"))
        ron_max, ron_min = on_resistance(ron)
        slow = track_error(track, "slow", vref)
        fast = track_error(track, "fast", vref)
        held = held_errors(track, vref)
        held_bow = bow(LEVELS, held)
        delays = lags(track)
        energy = drive_energy(track, vdd)
    except adc.RecordError as error:
        adc.fail(str(error))
    adc.report("ron_max_ohm", ron_max)
    adc.report("ron_min_ohm", ron_min)
    adc.report("track_err_lsb_slow", abs(slow))
    adc.report("track_err_lsb_fast", abs(fast))
    adc.report("track_signed_lsb_slow", slow)
    adc.report("track_signed_lsb_fast", fast)
    for level, value in zip(LEVELS, held):
        adc.report(f"held_err_lsb_{level_name(level)}", value)
    adc.report("held_spread_lsb", max(held) - min(held))
    adc.report("held_bow_lsb", held_bow)
    for level, value in zip(LEVELS, delays):
        adc.report(f"lag_ns_{level_name(level)}", value)
    adc.report("lag_spread_ns", max(delays) - min(delays))
    adc.report("drive_energy_pj", energy)
    adc.report("c_in_open_ff", load["c_in_open"] * 1e15)
    adc.report("c_in_closed_ff", load["c_in_closed"] * 1e15)


if __name__ == "__main__":
    main()
