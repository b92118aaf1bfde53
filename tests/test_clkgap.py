#-------------------------------------------------------------------------------
# test_clkgap.py  tests of the clkgap bench figures
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import clkgap, measure, raw

VDD = 1.2
PERIOD = 390.625e-9
STEP = 0.01e-9
RAMP = 0.2e-9
NAMES = ["time", "v(clk)", "v(xdut.p1)", "v(xdut.p1b)", "v(xdut.p1d)", "v(xdut.p1db)",
         "v(xdut.p2)", "v(xdut.p2b)", "v(xdut.d2p)", "v(xdut.d2pb)", "v(xdut.d2n)", "v(xdut.d2nb)"]

# delays after the CLK edge, in ns: the leaving group's early and late phase
# fall, then the entering group's early and late phase rise
INTO_2 = {"p1_off": 0.5, "p1d_off": 1.7, "p2_on": 3.0, "d2_on": 4.2}
INTO_1 = {"p2_off": 0.4, "d2_off": 1.9, "p1_on": 3.4, "p1d_on": 4.6}


def pulses(t, intervals):
    """0 to VDD pulses with linear edges of RAMP, half-swing points at each interval's ends."""
    wave = np.zeros_like(t)
    for start, stop in intervals:
        up = np.clip((t - start) / RAMP + 0.5, 0, 1)
        down = np.clip((stop - t) / RAMP + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return wave * VDD


def record(periods=6, into_2=INTO_2, into_1=INTO_1, late=None, decisions=None):
    """CLK rising first at 200 ns; after PD release P2 is on until that edge.

    late = (period, name, ns) moves one edge of one period by ns. decisions gives
    Y for each P2, selecting D2P (1) or D2N (0).
    """
    n = 1e-9
    first = 200e-9
    t = np.arange(0, first + periods * PERIOD + 10e-9, STEP)
    if decisions is None:
        decisions = [k % 2 for k in range(periods + 1)]
    clk, p1, p1d, p2, d2p, d2n = ([] for _ in range(6))
    p2_start = 100e-9

    def shift(k, name):
        if late and late[0] == k and late[1] == name:
            return late[2] * n
        return 0.0

    for k in range(periods + 1):
        rise = first + k * PERIOD
        fall = rise + PERIOD / 2
        # the P2 that ends at this rising edge
        p2_end = rise + into_1["p2_off"] * n + shift(k, "p2_off")
        d2_end = rise + into_1["d2_off"] * n + shift(k, "d2_off")
        d2_start = p2_start + (into_2["d2_on"] - into_2["p2_on"]) * n
        p2.append((p2_start, p2_end))
        (d2p if decisions[k] else d2n).append((d2_start, d2_end))
        if k == periods:
            break
        clk.append((rise, fall))
        p1.append((rise + into_1["p1_on"] * n + shift(k, "p1_on"),
                   fall + into_2["p1_off"] * n + shift(k, "p1_off")))
        p1d.append((rise + into_1["p1d_on"] * n + shift(k, "p1d_on"),
                    fall + into_2["p1d_off"] * n + shift(k, "p1d_off")))
        p2_start = fall + into_2["p2_on"] * n + shift(k, "p2_on")

    waves = [pulses(t, clk)]
    for group in (p1, p1d, p2, d2p, d2n):
        true = pulses(t, group)
        waves += [true, VDD - true]
    data = np.column_stack([t] + waves)
    return raw.Plot("clkgap", "Transient Analysis", ["real"], NAMES, data)


def test_clean_phases():
    out = clkgap.figures(record(), VDD)
    # into P2: P2 on at 3.0 after P1D off at 1.7; into P1: P1 on at 3.4 after D2 off at 1.9
    assert out["gap_p2_min_ns"] == pytest.approx(1.3, abs=0.02)
    assert out["gap_p1_min_ns"] == pytest.approx(1.5, abs=0.02)
    assert out["gap_min_ns"] == pytest.approx(1.3, abs=0.02)
    # into P1: P2 off at 0.4 to P1D on at 4.6; into P2: 0.5 to 4.2
    assert out["dead_max_ns"] == pytest.approx(4.2, abs=0.02)
    # six rising and six falling CLK edges; the first P2 starts at PD release
    assert out["handovers"] == 12


def test_smallest_gap_is_taken_in_either_handover():
    into_2 = clkgap.figures(record(late=(3, "p1d_off", 0.8)), VDD)
    assert into_2["gap_min_ns"] == pytest.approx(0.5, abs=0.02)
    assert into_2["gap_p1_min_ns"] == pytest.approx(1.5, abs=0.02)
    into_1 = clkgap.figures(record(late=(2, "d2_off", 1.2)), VDD)
    assert into_1["gap_min_ns"] == pytest.approx(0.3, abs=0.02)
    assert into_1["gap_p2_min_ns"] == pytest.approx(1.3, abs=0.02)


def test_gap_follows_the_last_edge_not_the_early_phase():
    # P1 itself falls long before P1D: the gap is still counted from P1D
    out = clkgap.figures(record(into_2={**INTO_2, "p1_off": 0.1}), VDD)
    assert out["gap_p2_min_ns"] == pytest.approx(1.3, abs=0.02)


def test_overlap_is_negative():
    out = clkgap.figures(record(late=(4, "p1_on", -2.0)), VDD)
    # D2 falls at 1.9, P1 now rises at 1.4
    assert out["gap_min_ns"] == pytest.approx(-0.5, abs=0.02)


def test_longest_dead_time_is_taken():
    out = clkgap.figures(record(late=(2, "p1d_on", 3.0)), VDD)
    assert out["dead_max_ns"] == pytest.approx(7.2, abs=0.02)
    assert out["gap_min_ns"] == pytest.approx(1.3, abs=0.02)


def test_gated_phase_that_never_fires_fails():
    with pytest.raises(measure.MeasureError):
        clkgap.figures(record(decisions=[1] * 7), VDD)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        clkgap.figures(record(periods=3), VDD)


def test_missing_phase_fails():
    plot = record()
    plot.names = [name if name != "v(xdut.p1d)" else "v(xdut.p1x)" for name in plot.names]
    with pytest.raises(KeyError):
        clkgap.figures(plot, VDD)


def test_garbled_phase_fails():
    plot = record()
    plot.data[500, NAMES.index("v(xdut.p2)")] = np.nan
    with pytest.raises(measure.MeasureError):
        clkgap.figures(plot, VDD)
