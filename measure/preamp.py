# ==========================================================================
# preamp.py    Pre-amplifier figures from the preamp bench record
# ==========================================================================
"""The bench gives the pre-amplifier a +0.5 V overdrive, then 0.12 mV the
other way, then -0.5 V and +0.12 mV, then 1 mV for the gain. A ladder of
levels follows, each one cycle after a 0.5 V step of the other sign. Boost
falls at edge 34, the window bias holds to edge 37, the comparator is idle
until en falls at edge 42, and the off current is taken 750 ns later."""

import adc

NAMES = ["v(q)", "v(outp)", "v(outm)", "v(xpre.eq)", "i(vpa)"]

# latch output just before each strobe ends, and the level it must hold
DECISIONS = [(186e-9, True), (249e-9, False), (374e-9, False), (436e-9, True)]
GAIN_TIME = 531.25e-9
GAIN_INPUT = 1e-3
PERIOD_S = 62.5e-9
BOOST = (560e-9, 620e-9)
WINDOW = (2190e-9, 2310e-9)
LOW = (2440e-9, 2560e-9)
# well after en falls, so the node discharge that follows it is over
OFF = (3375e-9, 3475e-9)

# recovery ladder, from edge 10: each level after a step of the other sign
LADDER_LEVELS = (25e-6, 50e-6, 100e-6, 200e-6, 400e-6, 800e-6)
LADDER_FIRST = 10
# q is read just before the strobe falls, 61.5 ns into the cycle
READ_S = 61.5e-9

# the equalize pulse on the clock edge at time zero starts from the operating
# point, so the width is taken from the next one
EQ_AFTER = 50e-9


def recovery(record, level):
    right = True
    for at, high in DECISIONS:
        found = adc.value_at(record, "v(q)", at) > level
        print(f"decision read at {at * 1e9:.0f} ns: q {'high' if found else 'low'}, "
              f"expected {'high' if high else 'low'}")
        right = right and found == high
    return int(right)


def ladder():
    """(level, sign, read time) of each ladder decision, in bench order."""
    found = []
    for index, value in enumerate(LADDER_LEVELS):
        for half, sign in enumerate((-1, 1)):
            step = LADDER_FIRST + 4 * index + 2 * half
            found.append((value, sign, (step + 1) * PERIOD_S + READ_S))
    return found


def recovery_level(record, level):
    """Smallest ladder level at which it and every larger level are decided
    right after a 0.5 V step of the other sign, both signs."""
    right = {}
    for value, sign, at in ladder():
        found = adc.value_at(record, "v(q)", at) > level
        print(f"ladder {sign * value * 1e6:+.0f} uV after {-sign * 0.5:+.1f} V: "
              f"q {'high' if found else 'low'}")
        right[value] = right.get(value, True) and found == (sign > 0)
    passed = None
    for value in sorted(right, reverse=True):
        if not right[value]:
            break
        passed = value
    if passed is None:
        raise adc.RecordError(f"no ladder level up to {max(LADDER_LEVELS) * 1e6:.0f} uV decided right")
    return passed * 1e6


def equalize_width(record, level):
    time, eq = record["time"], record["v(xpre.eq)"]
    rises = adc.crossings(time, eq, level, rising=True)
    falls = adc.crossings(time, eq, level, rising=False)
    rises = rises[rises > EQ_AFTER]
    if len(rises) == 0:
        raise adc.RecordError("no equalize pulse")
    start = rises[0]
    after = falls[falls > start]
    if len(after) == 0:
        raise adc.RecordError("equalize pulse never ends")
    return (after[0] - start) * 1e9


def figures(record, vdd):
    level = vdd / 2
    outp = adc.value_at(record, "v(outp)", GAIN_TIME)
    outm = adc.value_at(record, "v(outm)", GAIN_TIME)
    return {
        "recovery_ok": recovery(record, level),
        "recovery_level_uv": recovery_level(record, level),
        "gain_int": (outp - outm) / GAIN_INPUT,
        "out_cm_v": (outp + outm) / 2,
        "eq_width_ns": equalize_width(record, level),
        "i_boost_ua": -1e6 * adc.average(record, "i(vpa)", *BOOST),
        "i_window_ua": -1e6 * adc.average(record, "i(vpa)", *WINDOW),
        "i_low_ua": -1e6 * adc.average(record, "i(vpa)", *LOW),
        "i_off_na": -1e9 * adc.average(record, "i(vpa)", *OFF),
    }


def main():
    adc.post("preamp.txt", NAMES, figures, adc.supply_value())


if __name__ == "__main__":
    main()
