# ==========================================================================
# test_measure_startup.py    Bias settling figures from known records
# ==========================================================================
import math

import numpy as np
import pytest

from blockrecords import CASES, garble, run, write

VDD = 1.2
SETTLED = 1.5e-6
OFF = 5e-9


def startup_record(name, ramp_tau, enable_tau, ripple=0.0, starts=True):
    """Supply ramp to 10 us, en low from 12 to 14 us, record to 16 us.

    After the ramp the current decays as 0.3 exp(-t/ramp_tau) above its
    settled value, and after en rises it rises as 1 - exp(-t/enable_tau)."""
    time = np.arange(0, 16e-6 + 0.5e-9, 1e-9)
    vdda = np.minimum(time / 10e-6, 1) * VDD
    enable = np.interp(time, [0, 10e-6, 12e-6, 12.001e-6, 14e-6, 14.001e-6, 16e-6],
                       [0, VDD, VDD, 0, 0, VDD, VDD])
    current = np.where(time < 10e-6, SETTLED * time / 10e-6, 0.0)
    after_ramp = (time >= 10e-6) & (time < 12e-6)
    current[after_ramp] = SETTLED * (1 + 0.3 * np.exp(-(time[after_ramp] - 10e-6) / ramp_tau))
    current[(time >= 12e-6) & (time < 14e-6)] = OFF
    after_enable = time >= 14e-6
    since = time[after_enable] - 14.0005e-6
    if starts:
        current[after_enable] = SETTLED * (1 - np.exp(-np.maximum(since, 0) / enable_tau))
        current[after_enable] *= 1 + ripple * np.sin(2 * math.pi * since / 20e-9)
    else:
        current[after_enable] = OFF
    return write(name, ("time", time), {"v(vdda)": vdda, "v(en)": enable, "i(vmeter)": current})


def test_enable_slower():
    path = startup_record("startup_enable_slower.txt", ramp_tau=20e-9, enable_tau=50e-9)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_en_ns"] == pytest.approx(50 * math.log(50), abs=2)
    assert figures["settle_ramp_ns"] == pytest.approx(20 * math.log(15), abs=2)
    assert figures["settle_ns"] == figures["settle_en_ns"]
    assert figures["i_bias_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["i_off_na"] == pytest.approx(5, rel=1e-2)
    assert figures["ripple_pct"] < 0.01


def test_ramp_slower():
    path = startup_record("startup_ramp_slower.txt", ramp_tau=100e-9, enable_tau=20e-9)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_ramp_ns"] == pytest.approx(100 * math.log(15), abs=2)
    assert figures["settle_en_ns"] == pytest.approx(20 * math.log(50), abs=2)
    assert figures["settle_ns"] == figures["settle_ramp_ns"]


def test_oscillation_never_settles():
    path = startup_record("startup_ringing.txt", ramp_tau=20e-9, enable_tau=20e-9, ripple=0.05)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_en_ns"] > 1000
    assert figures["ripple_pct"] == pytest.approx(10, rel=0.05)


def test_no_start():
    path = startup_record("startup_dead.txt", ramp_tau=20e-9, enable_tau=20e-9, starts=False)
    figures, code = run("startup.py", "--record", path)
    assert code == 0
    assert figures["settle_ns"] > 1000


def test_bad_records_fail():
    good = startup_record("startup_good.txt", ramp_tau=20e-9, enable_tau=50e-9)
    assert run("startup.py", "--record", CASES / "startup_missing.txt")[1] != 0
    assert run("startup.py", "--record", garble("startup_garbled.txt", good))[1] != 0
    time = np.arange(0, 16e-6, 1e-9)
    flat = write("startup_no_enable.txt", ("time", time),
                 {"v(vdda)": np.full_like(time, VDD), "v(en)": np.full_like(time, VDD),
                  "i(vmeter)": np.full_like(time, SETTLED)})
    assert run("startup.py", "--record", flat)[1] != 0
