#-------------------------------------------------------------------------------
# offset.py  offset bench figures: first integrator input offset
#-------------------------------------------------------------------------------
"""Input-referred offset of the first integrator with its chopper held and running,
from the drift of its output over whole chopper periods."""

import numpy as np

from . import bench, measure

# Cs/Ci of the integrator
GAIN = 0.5

# The output is read this long before each CLK rising edge, at the end of P2.
BEFORE_EDGE_S = 2e-9

# Clock period left out after RST falls and after the chopper is released
SETTLE_PERIODS = 1


def end_of_p2(time, clock, out, vdd):
    """Times just before each CLK rising edge and the output there."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    at = edges - BEFORE_EDGE_S
    at = at[at > time[0]]
    if at.size < 2:
        raise measure.MeasureError("fewer than two CLK rising edges in the record")
    return at, measure.sample(time, out, at)


def drift_offset(values, gain=GAIN):
    """Input-referred offset from output samples one clock period apart: the drift
    over the largest even number of periods, divided by the gain and the periods.
    An even count cancels both the reference's and the chopper's alternation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("the output samples are not a list of finite numbers")
    periods = (values.size - 1) // 2 * 2
    if periods < 2:
        raise measure.MeasureError("fewer than two whole periods to take an offset over")
    return float((values[periods] - values[0]) / (gain * periods))


def toggles(time, signal, start, stop, vdd):
    """Edges of a chop phase between start and stop: one a toggle, since the input
    chopper's phase falls into the break and rises out of it only to its new state."""
    edges = np.concatenate((measure.crossings(time, signal, vdd / 2, "rise"),
                            measure.crossings(time, signal, vdd / 2, "fall")))
    return int(np.count_nonzero((edges > start) & (edges < stop)))


SIGNALS = ("v(clk)", "v(rst)", "v(hold)", "v(cis)", "v(outp)", "v(outn)")


def figures(plot, vdd):
    time = np.asarray(plot["time"], dtype=float)
    if any(np.shape(plot[name]) != time.shape for name in SIGNALS):
        raise measure.MeasureError("a signal and the time axis differ in length")
    out = plot["v(outp)"] - plot["v(outn)"]
    release = measure.first_crossing(time, plot["v(rst)"], vdd / 2, "fall")
    start = measure.first_crossing(time, plot["v(hold)"], vdd / 2, "fall", after=release)
    at, values = end_of_p2(time, plot["v(clk)"], out, vdd)
    period = float(np.median(np.diff(at)))

    held = (at > release + SETTLE_PERIODS * period) & (at < start)
    running = at > start + SETTLE_PERIODS * period
    # the chopper must stand still while held and turn over once a period after
    if toggles(time, plot["v(cis)"], release, start, vdd) != 0:
        raise measure.MeasureError("the chopper toggled while it was held")
    wanted = np.count_nonzero(running) - 1
    seen = toggles(time, plot["v(cis)"], at[running][0], at[running][-1], vdd)
    if wanted < 2 or seen != wanted:
        raise measure.MeasureError(f"the chopper toggled {seen} times in {wanted} running periods")

    held_offset = drift_offset(values[held])
    chop_offset = drift_offset(values[running])
    return {"chop_offset_mv": abs(chop_offset) * 1e3, "held_offset_mv": abs(held_offset) * 1e3,
            "chop_offset_signed_mv": chop_offset * 1e3, "held_offset_signed_mv": held_offset * 1e3}


def main():
    plot = bench.load("offset.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
