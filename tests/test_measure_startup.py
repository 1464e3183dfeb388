# ==========================================================================
# test_measure_startup.py    Bias settling figures from known records
# ==========================================================================
import math

import numpy as np
import pytest

from blockrecords import CASES, garble, run, write

VDD = 1.2
SETTLED = 1.5e-6
BOOSTED = 30e-6
LOW = 1e-6
OFF = 5e-9
EDGE_KICK = 0.2


def rising(time, start, tau):
    since = np.maximum(time - start, 0)
    return 1 - np.exp(-since / tau)


def startup_record(name, ramp_tau=20e-9, enable_tau=20e-9, edge_tau=20e-9, boost_tau=20e-9,
                   boost_bias_tau=20e-9, ripple=0.0, starts=True, boost_starts=True,
                   boost_edges=(16e-6,)):
    """Supply ramp to 10 us, en low from 12 to 14 us and from 18 to 20 us,
    boost high from 16 us, record to 22 us.

    After the ramp the generator current decays as 0.3 exp(-t/ramp_tau) above
    its settled value, and after each enable it rises as 1 - exp(-t/tau). At
    the boost edge the pre-amplifier current overshoots its boosted value by
    EDGE_KICK and decays with edge_tau."""
    time = np.arange(0, 22e-6 + 0.5e-9, 1e-9)
    vdda = np.minimum(time / 10e-6, 1) * VDD
    enable = np.interp(time, [0, 10e-6, 12e-6, 12.001e-6, 14e-6, 14.001e-6, 18e-6, 18.001e-6,
                              20e-6, 20.001e-6, 22e-6],
                       [0, VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD])
    boost = np.zeros_like(time)
    for edge in boost_edges:
        boost = np.where(time >= edge, VDD - boost, boost)

    bias = np.where(time < 10e-6, SETTLED * time / 10e-6, 0.0)
    after_ramp = (time >= 10e-6) & (time < 12e-6)
    bias[after_ramp] = SETTLED * (1 + 0.3 * np.exp(-(time[after_ramp] - 10e-6) / ramp_tau))
    bias[(time >= 12e-6) & (time < 14e-6)] = OFF
    first = (time >= 14e-6) & (time < 18e-6)
    bias[first] = SETTLED * rising(time[first], 14.0005e-6, enable_tau) if starts else OFF
    bias[first] *= 1 + ripple * np.sin(2 * math.pi * (time[first] - 14e-6) / 20e-9)
    bias[(time >= 18e-6) & (time < 20e-6)] = OFF
    second = time >= 20e-6
    bias[second] = SETTLED * rising(time[second], 20.0005e-6, boost_bias_tau)

    preamp = np.where(time < 10e-6, 0.0, LOW)
    preamp[(time >= 12e-6) & (time < 14e-6)] = OFF
    boosted = (time >= 16e-6) & (time < 18e-6)
    preamp[boosted] = BOOSTED * (1 + EDGE_KICK * np.exp(-(time[boosted] - 16.0005e-6) / edge_tau))
    preamp[(time >= 18e-6) & (time < 20e-6)] = OFF
    preamp[second] = BOOSTED * rising(time[second], 20.0005e-6, boost_tau) if boost_starts else OFF
    return write(name, ("time", time), {"v(vdda)": vdda, "v(en)": enable, "v(boost)": boost,
                                        "i(vmeter)": bias, "i(vpre)": preamp})


def test_core_slower():
    path = startup_record("startup_core_slower.txt", ramp_tau=20e-9, enable_tau=50e-9, edge_tau=30e-9)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_en_ns"] == pytest.approx(50 * math.log(50), abs=2)
    assert figures["settle_ramp_ns"] == pytest.approx(20 * math.log(15), abs=2)
    assert figures["settle_core_ns"] == figures["settle_en_ns"]
    assert figures["settle_boost_ns"] == pytest.approx(20 * math.log(50), abs=2)
    assert figures["settle_ns"] == figures["settle_core_ns"]
    assert figures["settle_edge_ns"] == pytest.approx(30 * math.log(10), abs=2)
    assert figures["i_bias_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["i_boost_ua"] == pytest.approx(30, rel=1e-3)
    assert figures["i_off_na"] == pytest.approx(5, rel=1e-2)
    assert figures["ripple_pct"] < 0.01


def test_ramp_slower():
    path = startup_record("startup_ramp_slower.txt", ramp_tau=100e-9, enable_tau=20e-9)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_ramp_ns"] == pytest.approx(100 * math.log(15), abs=2)
    assert figures["settle_en_ns"] == pytest.approx(20 * math.log(50), abs=2)
    assert figures["settle_ns"] == figures["settle_ramp_ns"]


def test_boost_slower():
    path = startup_record("startup_boost_slower.txt", enable_tau=30e-9, boost_tau=80e-9)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_core_ns"] == pytest.approx(30 * math.log(50), abs=2)
    assert figures["settle_boost_ns"] == pytest.approx(80 * math.log(50), abs=2)
    assert figures["settle_ns"] == figures["settle_boost_ns"]


@pytest.mark.parametrize("preamp_tau, bias_tau", [(30e-9, 70e-9), (70e-9, 30e-9)])
def test_boost_takes_the_later_current(preamp_tau, bias_tau):
    path = startup_record("startup_boost_order.txt", boost_tau=preamp_tau, boost_bias_tau=bias_tau)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_boost_ns"] == pytest.approx(70 * math.log(50), abs=2)


def test_oscillation_never_settles():
    path = startup_record("startup_ringing.txt", ripple=0.05)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_en_ns"] > 1000
    assert figures["ripple_pct"] == pytest.approx(10, rel=0.05)


def test_no_start():
    path = startup_record("startup_dead.txt", starts=False)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_ns"] > 1000


def test_no_boosted_tail():
    path = startup_record("startup_no_boost.txt", boost_starts=False)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_boost_ns"] > 1000
    assert figures["settle_ns"] > 1000


def test_bad_records_fail():
    good = startup_record("startup_good.txt")
    assert run("startup.py", "--record", CASES / "startup_missing.txt")[1] != 0
    assert run("startup.py", "--record", garble("startup_garbled.txt", good))[1] != 0
    time = np.arange(0, 22e-6, 1e-9)
    flat = write("startup_no_enable.txt", ("time", time),
                 {"v(vdda)": np.full_like(time, VDD), "v(en)": np.full_like(time, VDD),
                  "v(boost)": np.zeros_like(time), "i(vmeter)": np.full_like(time, SETTLED),
                  "i(vpre)": np.full_like(time, LOW)})
    assert run("startup.py", "--record", flat)[1] != 0


@pytest.mark.parametrize("edges", [(), (14e-6,), (16e-6, 17e-6, 17.5e-6)],
                         ids=["no boost", "boost at the first enable", "boost toggling"])
def test_wrong_boost_fails(edges):
    path = startup_record("startup_wrong_boost.txt", boost_edges=edges)
    assert run("startup.py", "--record", path)[1] != 0
