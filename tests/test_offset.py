#-------------------------------------------------------------------------------
# test_offset.py  tests of the offset bench figures
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import measure, offset

VDD = 1.2
PERIOD = 390.625e-9
STEP = 0.5e-9
FIRST = 300e-9
RELEASE = FIRST + 2 * PERIOD + 50e-9
HOLD = FIRST + 10 * PERIOD + 50e-9
PERIODS = 16


def record(held=0.4e-3, chopped=0.05e-3, chop_part=2e-3, hold=HOLD, toggling=True):
    """Output of an ideal integrator at zero input with Y toggling every period: a
    reference step of -/+ 0.25 V, the unchopped offset held or chopped, and the
    chopped part alternating with the chopper once it runs."""
    t = np.arange(0, FIRST + PERIODS * PERIOD + 5e-9, STEP)
    clock = np.zeros_like(t)
    cis = np.full_like(t, VDD)
    out = np.zeros_like(t)
    level, state = 0.0, 0
    for k in range(PERIODS + 1):
        rise = FIRST + k * PERIOD
        clock[(t >= rise) & (t < rise + PERIOD / 2)] = VDD
        p2 = rise + PERIOD / 2 + 5e-9
        if p2 > RELEASE:
            running = p2 > hold and toggling
            if running:
                state ^= 1
                cis[(t >= rise + PERIOD / 2 + 1e-9) & (t < rise + PERIOD / 2 + 3e-9)] = 0
                if state:
                    cis[t >= rise + PERIOD / 2 + 3e-9] = 0
                else:
                    cis[t >= rise + PERIOD / 2 + 3e-9] = VDD
            unchopped = chopped if running else held
            sign = 1 if not running or state == 0 else -1
            dac = 0.5 if k % 2 else -0.5
            level += offset.GAIN * (unchopped + sign * chop_part - dac)
        out[t >= p2] = level
    rst = np.where(t < RELEASE, VDD, 0.0)
    hold_wave = np.where(t < hold, VDD, 0.0)
    return {"time": t, "v(clk)": clock, "v(outp)": out / 2, "v(outn)": -out / 2,
            "v(rst)": rst, "v(hold)": hold_wave, "v(cis)": cis}


def test_offsets_known():
    result = offset.figures(record(held=0.4e-3, chopped=0.05e-3), VDD)
    # held: the chopped part is a steady offset too
    assert result["held_offset_signed_mv"] == pytest.approx(2.4, rel=1e-6)
    assert result["chop_offset_signed_mv"] == pytest.approx(0.05, rel=1e-6)
    assert result["chop_offset_mv"] == pytest.approx(0.05, rel=1e-6)


def test_offsets_other_order_and_sign():
    result = offset.figures(record(held=-0.9e-3, chopped=-0.7e-3, chop_part=0.3e-3), VDD)
    assert result["held_offset_signed_mv"] == pytest.approx(-0.6, rel=1e-6)
    assert result["chop_offset_signed_mv"] == pytest.approx(-0.7, rel=1e-6)
    assert result["held_offset_mv"] == pytest.approx(0.6, rel=1e-6)
    assert result["chop_offset_mv"] == pytest.approx(0.7, rel=1e-6)


def test_drift_offset_takes_even_periods():
    # 0.1 V a period with an odd sample count; the last sample is left out
    values = [0.0, 0.1, 0.2, 0.3, 5.0]
    assert offset.drift_offset(values[:4]) == pytest.approx(0.2)
    assert offset.drift_offset(values[:3]) == pytest.approx(0.2)
    with pytest.raises(measure.MeasureError):
        offset.drift_offset(values[:2])
    with pytest.raises(measure.MeasureError):
        offset.drift_offset([0.0, np.nan, 0.2])


def test_chopper_that_never_runs_fails():
    with pytest.raises(measure.MeasureError):
        offset.figures(record(toggling=False), VDD)


def test_chopper_running_while_held_fails():
    plot = record()
    plot["v(cis)"][(plot["time"] > RELEASE + PERIOD) & (plot["time"] < RELEASE + 1.1 * PERIOD)] = 0
    with pytest.raises(measure.MeasureError):
        offset.figures(plot, VDD)


def test_garbled_record_fails():
    plot = record()
    plot["v(hold)"] = np.full_like(plot["time"], VDD)
    with pytest.raises(measure.MeasureError):
        offset.figures(plot, VDD)
    plot = record()
    plot["v(outp)"] = plot["v(outp)"][:-3]
    with pytest.raises(measure.MeasureError):
        offset.figures(plot, VDD)
    plot = record()
    plot["v(outn)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        offset.figures(plot, VDD)
