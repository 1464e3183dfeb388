# ==========================================================================
# cdac.py    DAC block figures from the cdac bench record
# ==========================================================================
"""The bench runs four conversions on the DAC alone: A at 0.05 V with a far
code held, B at 0 V with a common-mode kick at its end, C a step to 0.9 V
with a far code held, and D a long track at 0.9 V with a window step. Then it
powers down from 4 to 10 us. From 16 us it samples each of five levels twice
and then a ramp through it, on the full search's schedule, and holds each
sample with every bit low. The first sample of a level only gives the second
the same history at every level."""

import adc
from sample_switch import LEVELS, RAMP_SLOPE_MIN, bow, level_name

NAMES = ["v(top)", "v(ref)", "v(xdut.vcm)", "i(Vref)", "v(vin_src)"]
PERIOD = 62.5e-9
LSB_SPAN = 1024

# times in cycles of the bench's schedule
WINDOW_LOW = 58.9
WINDOW_HIGH = 59.9
WINDOW_LSB = 31        # units of the window section
HOLD_LOW = (3.5, 3.9, 4.5, 15.9)
HOLD_HIGH = (35.5, 35.9, 36.5, 47.9)
STEP_SAMPLE = 35.9
KICK_BEFORE = 29.9
KICK_AFTER = 30.9

# times in seconds
STEP = 2.0e-6
VCM_BEFORE = 1.99e-6
VCM_AFTER = 2.2e-6
WAKE = 10.5e-6
SETTLED = 15.99e-6
CONVERTING = (0.0, 3e-6)
POWER_DOWN = (7e-6, 10e-6)
TOP_RANGE = (0.0, 4e-6)

# the hold intervals span 11.8 cycles, scaled to the 13 a conversion can hold
HELD_CYCLES = 11.8
CONVERSION_CYCLES = 13

# the kick is about 0.4 mV, so a smaller one means it is missing
KICK_MIN_V = 0.1e-3

# held levels, eight cycles a frame from cycle 256, three frames a level
# (settle, held, ramp), sampled when rst_top falls and read with every bit low
FRAME_START = 256
FRAME_CYCLES = 8
FRAMES_PER_LEVEL = 3
HELD_FRAME = 1
RAMP_FRAME = 2
FRAME_SAMPLE = 5.5
FRAME_READ = 7.5
LEVEL_TOLERANCE_V = 1e-3


def difference(record, cycles):
    at = cycles * PERIOD
    return adc.value_at(record, "v(top)", at) - adc.value_at(record, "v(ref)", at)


def top_gain(record, vref):
    """Top-plate volts for one input volt, from the window section's step."""
    step = difference(record, WINDOW_HIGH) - difference(record, WINDOW_LOW)
    gain = step * LSB_SPAN / (WINDOW_LSB * vref)
    if gain <= 0:
        raise adc.RecordError(f"window step moves the top plate by {step * 1e3:.3f} mV")
    return gain


def charge_lost(record, times, volts_per_lsb):
    first, second, third, fourth = (difference(record, t) for t in times)
    drift = (second - first) + (fourth - third)
    return abs(drift) * CONVERSION_CYCLES / HELD_CYCLES / volts_per_lsb


def kick(record):
    """Differential and common-mode moves of the held inputs at the kick, V."""
    before, after = KICK_BEFORE * PERIOD, KICK_AFTER * PERIOD
    moves = [adc.value_at(record, name, after) - adc.value_at(record, name, before)
             for name in ("v(top)", "v(ref)")]
    common = (moves[0] + moves[1]) / 2
    if abs(common) < KICK_MIN_V:
        raise adc.RecordError(f"kick moves the inputs by {common * 1e6:.1f} uV only")
    return moves[0] - moves[1], common


def vcm_droop_mv(record):
    time = record["time"]
    before = adc.value_at(record, "v(xdut.vcm)", VCM_BEFORE)
    window = (time >= STEP) & (time <= VCM_AFTER)
    if not window.any():
        raise adc.RecordError("no points after the input step")
    vcm = record["v(xdut.vcm)"][window]
    return 1000 * max(abs(vcm.max() - before), abs(vcm.min() - before))


def frame_start(level_index, frame):
    return FRAME_START + (FRAMES_PER_LEVEL * level_index + frame) * FRAME_CYCLES


def held_inputs(record, gain, frame):
    """Input level at each sampling edge of one frame kind and the input held
    for it, V."""
    levels, held = [], []
    for index in range(len(LEVELS)):
        start = frame_start(index, frame)
        levels.append(adc.value_at(record, "v(vin_src)", (start + FRAME_SAMPLE) * PERIOD))
        held.append(-difference(record, start + FRAME_READ) / gain)
    for level, expected in zip(levels, LEVELS):
        if abs(level - expected) > LEVEL_TOLERANCE_V:
            raise adc.RecordError(f"input is {level:.4f} V at the edge that samples {expected} V")
    return levels, held


def ramp_slope(record, index):
    at, step = (frame_start(index, RAMP_FRAME) + FRAME_SAMPLE) * PERIOD, 1e-9
    slope = (adc.value_at(record, "v(vin_src)", at + step)
             - adc.value_at(record, "v(vin_src)", at - step)) / (2 * step)
    if slope < RAMP_SLOPE_MIN:
        raise adc.RecordError(f"ramp through {LEVELS[index]} V rises at {slope * 1e-6:.3f} V/us at its sample")
    return slope


def sampled_errors(record, gain, vref):
    """Held error at each DC level in LSB, and the delay of each ramp behind
    the DC level that it passes through at its sampling edge, ns. The held
    error carries the reset's pedestal, which the delay does not."""
    levels, held = held_inputs(record, gain, HELD_FRAME)
    _, ramps = held_inputs(record, gain, RAMP_FRAME)
    errors = [(value - level) / (vref / LSB_SPAN) for value, level in zip(held, levels)]
    delays = [(still - ramp) / ramp_slope(record, index) * 1e9
              for index, (still, ramp) in enumerate(zip(held, ramps))]
    return errors, delays


def figures(record, vref):
    gain = top_gain(record, vref)
    volts_per_lsb = gain * vref / LSB_SPAN
    time = record["time"]
    span = (time >= TOP_RANGE[0]) & (time <= TOP_RANGE[1])
    vcm_final = adc.value_at(record, "v(xdut.vcm)", SETTLED)
    kick_diff, kick_common = kick(record)
    errors, delays = sampled_errors(record, gain, vref)
    held = {f"held_err_lsb_{level_name(level)}": error for level, error in zip(LEVELS, errors)}
    held["held_spread_lsb"] = max(errors) - min(errors)
    held["held_bow_lsb"] = bow(LEVELS, errors)
    held.update({f"lag_ns_{level_name(level)}": delay for level, delay in zip(LEVELS, delays)})
    held["lag_spread_ns"] = max(delays) - min(delays)
    return {
        "gain_top": gain,
        "charge_lost_lsb_low": charge_lost(record, HOLD_LOW, volts_per_lsb),
        "charge_lost_lsb_high": charge_lost(record, HOLD_HIGH, volts_per_lsb),
        "sample_err_lsb": abs(difference(record, STEP_SAMPLE) - difference(record, WINDOW_LOW))
        / volts_per_lsb,
        "kick_diff_uv": kick_diff * 1e6,
        "kick_cm_uv": kick_common * 1e6,
        "vcm_droop_mv": vcm_droop_mv(record),
        "vcm_wake_mv": 1000 * abs(adc.value_at(record, "v(xdut.vcm)", WAKE) - vcm_final),
        "vcm_v": vcm_final,
        "iref_conv_ua": -1e6 * adc.average(record, "i(Vref)", *CONVERTING),
        "iref_pd_ua": -1e6 * adc.average(record, "i(Vref)", *POWER_DOWN),
        "top_min_v": float(record["v(top)"][span].min()),
        "top_max_v": float(record["v(top)"][span].max()),
    } | held


def main():
    adc.post("cdac.txt", NAMES, figures, adc.vref_value())


if __name__ == "__main__":
    main()
