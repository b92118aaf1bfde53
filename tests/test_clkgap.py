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
         "v(xdut.p2)", "v(xdut.p2b)", "v(xdut.d2p)", "v(xdut.d2pb)", "v(xdut.d2n)", "v(xdut.d2nb)",
         "v(xdut.cis)", "v(xdut.cix)", "v(xdut.cos)", "v(xdut.cox)", "v(xdut.rst)"]

# delays after the CLK edge, in ns: the leaving group's early and late phase
# fall, then the entering group's early and late phase rise
INTO_2 = {"p1_off": 0.5, "p1d_off": 1.7, "p2_on": 3.0, "d2_on": 4.2}
INTO_1 = {"p2_off": 0.4, "d2_off": 1.9, "p1_on": 3.4, "p1d_on": 4.6}

# chopper edges after each falling CLK edge, in ns: the input pair's leaving
# gate falls and entering gate rises, the output pair's entering gate rises
# and leaving gate falls
CHOP = {"ci_off": 0.8, "ci_on": 2.0, "co_on": 0.7, "co_off": 2.1}
RST_OFF = 3e-9


def pulses(t, intervals):
    """0 to VDD pulses with linear edges of RAMP, half-swing points at each interval's ends."""
    wave = np.zeros_like(t)
    for start, stop in intervals:
        up = np.clip((t - start) / RAMP + 0.5, 0, 1)
        down = np.clip((stop - t) / RAMP + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return wave * VDD


def chop_waves(t, falls, chop, late, skip):
    """Chopper gates, straight until the first toggle, toggling after each CLK fall.

    late = (toggle, name, ns) moves one chop edge; the toggle at index skip is left out.
    """
    n = 1e-9
    high = {"cis": [[-1.0, None]], "cos": [[-1.0, None]], "cix": [], "cox": []}
    straight = True
    for k, fall in enumerate(falls):
        if k == skip:
            continue

        def at(name):
            return fall + (chop[name] + (late[2] if late and late[:2] == (k, name) else 0.0)) * n
        ci_leave, ci_enter = ("cis", "cix") if straight else ("cix", "cis")
        co_leave, co_enter = ("cos", "cox") if straight else ("cox", "cos")
        high[ci_leave][-1][1] = at("ci_off")
        high[ci_enter].append([at("ci_on"), None])
        high[co_enter].append([at("co_on"), None])
        high[co_leave][-1][1] = at("co_off")
        straight = not straight
    end = t[-1] + 1.0
    return [pulses(t, [(a, b if b is not None else end) for a, b in high[name]])
            for name in ("cis", "cix", "cos", "cox")]


def record(periods=6, into_2=INTO_2, into_1=INTO_1, late=None, decisions=None,
           chop=CHOP, chop_late=None, skip=None, extra=None):
    """CLK rising first at 200 ns; after PD release P2 is on until that edge.

    late = (period, name, ns) moves one edge of one period by ns. decisions gives
    Y for each P2, selecting D2P (1) or D2N (0). RST is asserted from 10 ns and
    falls 3 ns after the first rising CLK edge; the chopper toggles after every
    falling CLK edge. extra = (name, start, stop) adds a high pulse to one vector.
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
    falls = [start + PERIOD / 2 for start, _ in clk]
    waves += chop_waves(t, falls, chop, chop_late, skip)
    waves.append(pulses(t, [(10e-9, first + RST_OFF)]))
    data = np.column_stack([t] + waves)
    if extra:
        column = NAMES.index(extra[0])
        data[:, column] = np.maximum(data[:, column], pulses(t, [extra[1:]]))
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


def test_chop_clean_toggles():
    out = clkgap.figures(record(), VDD)
    # break 0.8 to 2.0, make 0.7 to 2.1; P1 falls at 0.5 and P2 rises at 3.0.
    # A gate's edge leaves its rail 0.08 before its midpoint and reaches the
    # other 0.08 after it: first departure 0.62, last arrival 2.18
    assert out["chop_break_min_ns"] == pytest.approx(1.2, abs=0.02)
    assert out["chop_make_min_ns"] == pytest.approx(1.4, abs=0.02)
    assert out["chop_lead_min_ns"] == pytest.approx(0.12, abs=0.02)
    assert out["chop_lag_min_ns"] == pytest.approx(0.82, abs=0.02)
    assert out["chop_faults"] == 0
    # falling CLK edges 0 to 4 each end at a later rising edge
    assert out["chop_toggles"] == 5


@pytest.mark.parametrize("toggle", [0, 3])
def test_least_break_and_make_are_taken_from_any_toggle(toggle):
    # into crossed (0) and into straight (3)
    out = clkgap.figures(record(chop_late=(toggle, "ci_on", -0.5)), VDD)
    assert out["chop_break_min_ns"] == pytest.approx(0.7, abs=0.02)
    assert out["chop_make_min_ns"] == pytest.approx(1.4, abs=0.02)
    out = clkgap.figures(record(chop_late=(toggle, "co_off", -0.6)), VDD)
    assert out["chop_make_min_ns"] == pytest.approx(0.8, abs=0.02)
    assert out["chop_break_min_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("toggle", [0, 3])
def test_least_margins_are_taken_from_any_toggle_and_either_pair(toggle):
    out = clkgap.figures(record(chop_late=(toggle, "ci_off", -0.2)), VDD)
    assert out["chop_lead_min_ns"] == pytest.approx(0.02, abs=0.02)
    assert out["chop_lag_min_ns"] == pytest.approx(0.82, abs=0.02)
    out = clkgap.figures(record(chop_late=(toggle, "co_off", 0.4)), VDD)
    assert out["chop_lag_min_ns"] == pytest.approx(0.42, abs=0.02)
    assert out["chop_lead_min_ns"] == pytest.approx(0.12, abs=0.02)
    out = clkgap.figures(record(chop_late=(toggle, "ci_on", 0.6)), VDD)
    assert out["chop_lag_min_ns"] == pytest.approx(0.32, abs=0.02)


def test_input_overlap_and_output_gap_are_negative():
    # the entering input gate rises at 0.6, before the leaving one falls at 0.8
    out = clkgap.figures(record(chop_late=(2, "ci_on", -1.4)), VDD)
    assert out["chop_break_min_ns"] == pytest.approx(-0.2, abs=0.02)
    # the leaving output gate falls at 0.4, before the entering one rises at 0.7
    out = clkgap.figures(record(chop_late=(1, "co_off", -1.7)), VDD)
    assert out["chop_make_min_ns"] == pytest.approx(-0.3, abs=0.02)


def test_chop_edge_before_p1_or_after_p2_is_negative():
    out = clkgap.figures(record(chop_late=(4, "co_on", -0.5)), VDD)
    assert out["chop_lead_min_ns"] == pytest.approx(-0.38, abs=0.02)
    out = clkgap.figures(record(chop_late=(0, "co_off", 1.3)), VDD)
    assert out["chop_lag_min_ns"] == pytest.approx(-0.48, abs=0.02)


def test_slow_edge_counts_from_its_rail_not_its_midpoint():
    # the entering input gate rises over 2 ns instead of 0.2, midpoint still at 2.0
    plot = record()
    column = NAMES.index("v(xdut.cix)")
    fall = 200e-9 + PERIOD / 2
    t = plot.data[:, 0]
    slow = np.clip((t - fall - 2.0e-9) / 2e-9 + 0.5, 0, 1) * VDD
    window = (t > fall + 0.5e-9) & (t < fall + 3.5e-9)
    plot.data[window, column] = slow[window]
    out = clkgap.figures(plot, VDD)
    # reaches 90 % at 2.8, P2 rises at 3.0
    assert out["chop_lag_min_ns"] == pytest.approx(0.2, abs=0.02)
    assert out["chop_faults"] == 0


def test_pulse_while_reset_is_a_fault():
    # a window pulse on the crossed gate in the P1 before RST falls
    out = clkgap.figures(record(extra=("v(xdut.cix)", 150e-9, 151e-9)), VDD)
    assert out["chop_faults"] == 2


def test_crossed_state_in_reset_is_a_fault():
    plot = record()
    for name, level in (("v(xdut.cis)", 0.0), ("v(xdut.cix)", VDD)):
        plot.data[:1500, NAMES.index(name)] = level
    # one fault for the state, one edge of each gate as it comes back
    assert clkgap.figures(plot, VDD)["chop_faults"] == 3


def test_missed_toggle_is_a_fault():
    out = clkgap.figures(record(skip=2), VDD)
    assert out["chop_faults"] == 1
    assert out["chop_toggles"] == 4


def test_glitch_of_a_leaving_gate_is_a_fault():
    # the straight input gate, off at 0.8, is back on from 1.0 to 1.5
    fall = 200e-9 + PERIOD / 2
    out = clkgap.figures(record(extra=("v(xdut.cis)", fall + 1.0e-9, fall + 1.5e-9)), VDD)
    assert out["chop_faults"] == 1
    assert out["chop_break_min_ns"] == pytest.approx(0.7, abs=0.02)


def test_too_few_toggles_fail():
    plot = record()
    # RST held until after the fourth rising CLK edge: two toggles are left
    t = plot.data[:, 0]
    plot.data[:, NAMES.index("v(xdut.rst)")] = pulses(t, [(10e-9, 200e-9 + 3 * PERIOD + RST_OFF)])
    with pytest.raises(measure.MeasureError):
        clkgap.figures(plot, VDD)


def test_missing_chop_gate_fails():
    plot = record()
    plot.names = [name if name != "v(xdut.cox)" else "v(xdut.coy)" for name in plot.names]
    with pytest.raises(KeyError):
        clkgap.figures(plot, VDD)


def test_reset_never_asserted_fails():
    plot = record()
    plot.data[:, NAMES.index("v(xdut.rst)")] = 0.0
    with pytest.raises(measure.MeasureError):
        clkgap.figures(plot, VDD)


def test_garbled_chop_gate_fails():
    plot = record()
    plot.data[40000, NAMES.index("v(xdut.cis)")] = np.nan
    with pytest.raises(measure.MeasureError):
        clkgap.figures(plot, VDD)
