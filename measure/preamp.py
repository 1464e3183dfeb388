# ==========================================================================
# preamp.py    Pre-amplifier figures from the preamp bench record
# ==========================================================================
"""The bench gives the pre-amplifier a +0.5 V overdrive, then 0.12 mV the
other way, then -0.5 V and +0.12 mV, then 1 mV for the gain. Boost falls at
624 ns and en at 750 ns, and the off current is taken 750 ns later."""

import adc

NAMES = ["v(q)", "v(outp)", "v(outm)", "v(xpre.eq)", "i(vpa)"]

# latch output just before each strobe ends, and the level it must hold
DECISIONS = [(186e-9, True), (249e-9, False), (374e-9, False), (436e-9, True)]
GAIN_TIME = 531.25e-9
GAIN_INPUT = 1e-3
BOOST = (560e-9, 620e-9)
LOW = (680e-9, 740e-9)
# well after en falls, so the node discharge that follows it is over
OFF = (1.5e-6, 1.6e-6)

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
        "gain_int": (outp - outm) / GAIN_INPUT,
        "out_cm_v": (outp + outm) / 2,
        "eq_width_ns": equalize_width(record, level),
        "i_boost_ua": -1e6 * adc.average(record, "i(vpa)", *BOOST),
        "i_low_ua": -1e6 * adc.average(record, "i(vpa)", *LOW),
        "i_off_na": -1e9 * adc.average(record, "i(vpa)", *OFF),
    }


def main():
    adc.post("preamp.txt", NAMES, figures, adc.supply_value())


if __name__ == "__main__":
    main()
