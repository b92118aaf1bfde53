#-------------------------------------------------------------------------------
# test_powerup.py  tests of the powerup bench figures
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import measure, powerup, raw

VDD = 1.2
NAMES = ["time", "v(vddd)", "v(pd)", "v(dvalid)", "v(dout)", "v(xdut.rst)"]


def record(dvalid_at=13.4e-6, glitch=None, rst_dip=None):
    """Supplies ramped over 10 us, PD high with them and falling at 12 us."""
    t = np.arange(0, 14.5e-6, 5e-9)
    vddd = np.clip(t / 10e-6, 0, 1) * VDD
    pd = np.where(t < 12e-6, vddd, 0.0)
    dvalid = np.where(t >= dvalid_at, VDD, 0.0)
    dout = np.zeros_like(t)
    rst = np.where(t < 12.8e-6, vddd, 0.0)
    if glitch is not None:
        dvalid = np.where(np.abs(t - glitch) < 20e-9, VDD, dvalid)
    if rst_dip is not None:
        rst = np.where(np.abs(t - rst_dip) < 20e-9, 0.0, rst)
    data = np.column_stack([t, vddd, pd, dvalid, dout, rst])
    return raw.Plot("powerup", "Transient Analysis", ["real"], NAMES, data)


def test_clean_power_up():
    out = powerup.figures(record(), VDD)
    assert out["dvalid_early"] == 0
    assert out["dout_early"] == 0
    assert out["rst_low_early"] == 0
    assert out["dvalid_us"] == pytest.approx(1.4, abs=0.01)


def test_dvalid_high_during_the_ramp_is_caught():
    assert powerup.figures(record(glitch=5e-6), VDD)["dvalid_early"] == 1


def test_reset_released_before_pd_is_caught():
    assert powerup.figures(record(rst_dip=11e-6), VDD)["rst_low_early"] == 1


def test_missing_release_fails():
    with pytest.raises(measure.MeasureError):
        powerup.figures(record(dvalid_at=20e-6), VDD)
