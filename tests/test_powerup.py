#-------------------------------------------------------------------------------
# test_powerup.py  tests of the powerup bench figures
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import measure, powerup, raw

VDD = 1.2
NAMES = ["time", "v(vddd)", "v(pd)", "v(dvalid)", "v(dout)", "v(xdut.rst)", "v(clk)"]
PERIOD = 390.625e-9
RELEASE = 12e-6


def record(dvalid_at=13.4e-6, glitch=None, rst_dip=None, rst_at=13.0e-6):
    """Supplies ramped over 10 us, PD high with them and falling at 12 us; CLK rises
    first half a period after the release, so its 3rd and 4th rising edges come at
    12.977 and 13.367 us."""
    t = np.arange(0, 14.5e-6, 1e-9)
    vddd = np.clip(t / 10e-6, 0, 1) * VDD
    pd = np.where(t < RELEASE, vddd, 0.0)
    phase = np.mod(t - RELEASE - PERIOD / 2, PERIOD) / PERIOD
    clock = np.where((t > RELEASE + PERIOD / 2) & (phase < 0.5), VDD, 0.0)
    dvalid = np.where(t >= dvalid_at, VDD, 0.0)
    dout = np.zeros_like(t)
    rst = np.where(t < rst_at, vddd, 0.0)
    if glitch is not None:
        dvalid = np.where(np.abs(t - glitch) < 20e-9, VDD, dvalid)
    if rst_dip is not None:
        rst = np.where(np.abs(t - rst_dip) < 20e-9, 0.0, rst)
    data = np.column_stack([t, vddd, pd, dvalid, dout, rst, clock])
    return raw.Plot("powerup", "Transient Analysis", ["real"], NAMES, data)


def test_clean_power_up():
    out = powerup.figures(record(), VDD)
    assert out["dvalid_early"] == 0
    assert out["dout_early"] == 0
    assert out["rst_low_early"] == 0
    assert out["dvalid_us"] == pytest.approx(1.4, abs=0.01)
    assert out["rst_edges"] == 3
    assert out["dvalid_edges"] == 4


def test_release_one_edge_early_is_counted():
    # RST after the 2nd edge, DVALID after the 3rd
    out = powerup.figures(record(rst_at=12.6e-6, dvalid_at=13.0e-6), VDD)
    assert out["rst_edges"] == 2
    assert out["dvalid_edges"] == 3


def test_release_one_edge_late_is_counted():
    out = powerup.figures(record(rst_at=13.4e-6, dvalid_at=13.8e-6), VDD)
    assert out["rst_edges"] == 4
    assert out["dvalid_edges"] == 5


def test_reset_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        powerup.figures(record(rst_at=20e-6), VDD)


def test_dvalid_high_during_the_ramp_is_caught():
    assert powerup.figures(record(glitch=5e-6), VDD)["dvalid_early"] == 1


def test_reset_released_before_pd_is_caught():
    assert powerup.figures(record(rst_dip=11e-6), VDD)["rst_low_early"] == 1


def test_missing_release_fails():
    with pytest.raises(measure.MeasureError):
        powerup.figures(record(dvalid_at=20e-6), VDD)
