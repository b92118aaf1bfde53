#-------------------------------------------------------------------------------
# measure.py  edge, density and settling measurements on waveforms
#-------------------------------------------------------------------------------
"""Measurements on sampled waveforms (time in seconds, arrays of equal length)."""

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("a signal and its time axis differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds NaN or infinite values")
        out.append(signal)
    return out


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising or falling (linear interpolation)."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, signal = _check(time, signal)
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, signal, level, edge, after=-np.inf):
    times = crossings(time, signal, level, edge)
    times = times[times >= after]
    if times.size == 0:
        raise MeasureError(f"the signal never crosses {level} ({edge}) after {after}")
    return float(times[0])


def sample(time, signal, at):
    """Signal at the given times (linear interpolation); every time must lie in the record."""
    time, signal = _check(time, signal)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(at, time, signal)


def mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    time, signal = _check(time, signal)
    if not stop > start:
        raise MeasureError("an averaging window needs stop after start")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def ones_density(time, clock, bits, threshold, after, count):
    """Share of ones in bits, sampled at the first count rising clock edges after 'after'."""
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges > after]
    if edges.size < count:
        raise MeasureError(f"only {edges.size} clock edges after {after}, {count} needed")
    values = sample(time, bits, edges[:count])
    return float(np.mean(values > threshold))


def settling_time(time, signal, start, final, band, stop=None):
    """Time from start until signal stays within band of final (up to stop)."""
    time, signal = _check(time, signal)
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if stop is None:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the settling window lies outside the record")
    window = (time >= start) & (time <= stop)
    t, v = time[window], signal[window]
    error = np.abs(v - final)
    if error[-1] > band:
        raise MeasureError("the signal is outside the band at the end of the window")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last exit from the band
    e0, e1 = error[last], error[last + 1]
    t0, t1 = t[last], t[last + 1]
    t_exit = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return float(t_exit - start)


def period_mean(time, signal, clock, threshold, edge_time):
    """Mean of signal over the clock period that ends at the given rising edge."""
    edges = crossings(time, clock, threshold, "rise")
    index = int(np.argmin(np.abs(edges - edge_time)))
    if index == 0:
        raise MeasureError("no whole clock period ends at that edge")
    return mean(time, signal, edges[index - 1], edges[index])


def last_edge_before(time, clock, threshold, limit):
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges <= limit]
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising clock edges before {limit}")
    return float(edges[-1])


def final_mean(time, signal, clock, threshold, periods=4):
    """Mean of signal over the last whole clock periods of the record."""
    edges = crossings(time, clock, threshold, "rise")
    if edges.size < periods + 1:
        raise MeasureError(f"fewer than {periods + 1} rising clock edges in the record")
    return mean(time, signal, edges[-periods - 1], edges[-1])


def edges_to(time, clock, threshold, start, event):
    """Rising clock edges after start up to and including the time of event.

    A flip-flop's output moves a clock-to-output delay after its edge, so an output
    that changes on the k-th edge after start counts k.
    """
    if not event > start:
        raise MeasureError("the event must come after the start of the count")
    edges = crossings(time, clock, threshold, "rise")
    return int(np.count_nonzero((edges > start) & (edges <= event)))
