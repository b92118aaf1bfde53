#-------------------------------------------------------------------------------
# test_measure.py  tests of the waveform measurements
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from pumod import measure, settle

PERIOD = 390.625e-9


def clock_and_bits(pattern, vdd=1.2, skew=0.0):
    """A 50 % clock from a falling edge at 0 and a bit stream that changes on the clock's
    falling edges, carrying pattern[k] in the period after falling edge k."""
    t = np.arange(0, (len(pattern) + 1) * PERIOD, 0.5e-9)
    phase = np.mod(t, PERIOD) / PERIOD
    clock = np.where(phase >= 0.5, vdd, 0.0)
    index = np.minimum((t // PERIOD).astype(int), len(pattern) - 1)
    bits = np.where(np.asarray(pattern)[index] > 0, vdd, 0.0)
    return t, clock, bits


def test_crossings_rise_and_fall():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 2)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert rise == pytest.approx([1 / 6, 2 + 1 / 6], abs=2e-3)
    assert fall == pytest.approx([5 / 6, 2 + 5 / 6], abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5, "both")


def test_ones_density_known_pattern():
    # 5 ones in 8, repeated: 0.625, the convert bench's target
    pattern = [1, 0, 1, 1, 0, 1, 0, 1] * 20
    t, clock, bits = clock_and_bits(pattern)
    density = measure.ones_density(t, clock, bits, 0.6, after=0.0, count=160)
    assert density == pytest.approx(0.625)


def test_ones_density_uses_rising_edges():
    # bits hold for one period from a falling edge; sampling at falling edges instead
    # would land on transitions and count a shifted pattern
    pattern = [1, 1, 1, 0] * 10
    t, clock, bits = clock_and_bits(pattern)
    assert measure.ones_density(t, clock, bits, 0.6, after=0.0, count=36) == pytest.approx(0.75)
    first = measure.ones_density(t, clock, bits, 0.6, after=0.0, count=4)
    assert first == pytest.approx(0.75)


def test_ones_density_starts_after_the_given_time():
    pattern = [0] * 10 + [1] * 20
    t, clock, bits = clock_and_bits(pattern)
    assert measure.ones_density(t, clock, bits, 0.6, after=10 * PERIOD, count=15) == 1.0
    assert measure.ones_density(t, clock, bits, 0.6, after=0.0, count=20) == 0.5


def test_ones_density_needs_enough_edges():
    t, clock, bits = clock_and_bits([1, 0] * 5)
    with pytest.raises(measure.MeasureError, match="edges"):
        measure.ones_density(t, clock, bits, 0.6, after=0.0, count=160)


def exponential_step(v0, v1, tau, start=10e-9, stop=400e-9):
    t = np.arange(0, stop, 0.05e-9)
    v = np.where(t < start, v0, v1 + (v0 - v1) * np.exp(-(t - start) / tau))
    return t, v


@pytest.mark.parametrize("v0, v1", [(0.0, 0.5), (0.5, 0.0), (-0.25, 0.25), (0.25, -0.25)])
def test_settling_time_both_directions(v0, v1):
    tau = 10e-9
    t, v = exponential_step(v0, v1, tau)
    band = 1e-3 * abs(v1 - v0)
    expected = tau * np.log(abs(v1 - v0) / band)
    assert measure.settling_time(t, v, 10e-9, v1, band) == pytest.approx(expected, rel=1e-3)


def test_settling_time_sees_late_ringing():
    t = np.arange(0, 400e-9, 0.05e-9)
    v = 0.5 * (1 - np.exp(-t / 5e-9))
    v = v + np.where((t > 150e-9) & (t < 160e-9), 2e-3, 0.0)
    assert measure.settling_time(t, v, 0.0, 0.5, 0.5e-3) == pytest.approx(160e-9, abs=0.1e-9)


def test_settling_time_fails_unsettled():
    t, v = exponential_step(0.0, 0.5, 200e-9)
    with pytest.raises(measure.MeasureError, match="outside the band"):
        measure.settling_time(t, v, 10e-9, 0.5, 0.5e-3)


def test_step_settling_uses_final_value_of_the_record():
    # a finite-gain integrator settles to a value short of the ideal step
    t, v = exponential_step(0.0, 0.49, 8e-9, start=0.0, stop=900e-9)
    settle_time, step = settle.step_settling(t, v, 0.0, t[-1])
    assert step == pytest.approx(0.49, rel=1e-6)
    assert settle_time == pytest.approx(8e-9 * np.log(1e3), rel=1e-3)


@pytest.mark.parametrize("order", [(30e-9, 55e-9), (55e-9, 30e-9)])
def test_worst_of_both_steps(order):
    assert settle.worst(list(order)) == 55e-9


def test_period_means_on_the_same_phase():
    t = np.arange(0, 40 * PERIOD, 0.25e-9)
    clock = np.where(np.mod(t, PERIOD) >= PERIOD / 2, 1.2, 0.0)
    # a ripple locked to the clock plus a slow exponential approach to 0.6
    signal = 0.6 - 0.1 * np.exp(-t / 1e-6) + 0.02 * np.sin(2 * np.pi * t / PERIOD)
    edge = measure.last_edge_before(t, clock, 0.6, 2.0e-6)
    assert edge == pytest.approx(4.5 * PERIOD, abs=1e-9)
    check = measure.period_mean(t, signal, clock, 0.6, edge)
    exact = 0.6 - 0.1 * 1e-6 / PERIOD * (np.exp(-3.5 * PERIOD / 1e-6) - np.exp(-4.5 * PERIOD / 1e-6))
    assert check == pytest.approx(exact, abs=1e-5)
    final = measure.final_mean(t, signal, clock, 0.6)
    assert final == pytest.approx(0.6, abs=1e-4)


def test_mean_window_outside_the_record_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean(t, np.ones_like(t), 0.5e-6, 2e-6)


def test_edges_to_known_count():
    # rising edges at 0.25, 1.25, 2.25 ... of a period-1 clock
    t = np.linspace(0, 10, 10001)
    clock = np.where(np.mod(t - 0.25, 1.0) < 0.5, 1.0, 0.0)
    clock[t < 0.25] = 0.0
    assert measure.edges_to(t, clock, 0.5, 0.0, 3.3) == 4
    assert measure.edges_to(t, clock, 0.5, 1.0, 3.3) == 3
    assert measure.edges_to(t, clock, 0.5, 1.0, 3.25 - 1e-3) == 2


def test_edges_to_in_both_orders():
    # the count does not depend on which event comes first in the record
    t = np.linspace(0, 10, 10001)
    clock = np.where(np.mod(t - 0.25, 1.0) < 0.5, 1.0, 0.0)
    clock[t < 0.25] = 0.0
    early, late = 2.4, 4.6
    assert measure.edges_to(t, clock, 0.5, 0.0, early) == 3
    assert measure.edges_to(t, clock, 0.5, 0.0, late) == 5
    with pytest.raises(measure.MeasureError):
        measure.edges_to(t, clock, 0.5, late, early)
