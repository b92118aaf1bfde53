#-------------------------------------------------------------------------------
# settle.py  settle bench figure: integrator step settling to 0.1 %
#-------------------------------------------------------------------------------
"""Settling of the integrator's differential output after P2 rises, for a rising and a
falling full-scale step, each in a long P2 whose last 20 ns give the final value."""

import numpy as np

from . import bench, measure

ACCURACY = 1e-3
FINAL_WINDOW = 20e-9
# the final value is taken before P2 falls, whose switch charge moves the output
GUARD = 2e-9


def step_settling(time, signal, start, stop):
    """Settling time of the step that begins at start, with the final value taken just
    before stop; the band is ACCURACY times the step."""
    initial = float(measure.sample(time, signal, start)[0])
    final = measure.mean(time, signal, stop - FINAL_WINDOW, stop)
    step = final - initial
    if step == 0:
        raise measure.MeasureError("the output made no step")
    return measure.settling_time(time, signal, start, final, ACCURACY * abs(step), stop), step


def worst(times):
    """The longest of the settling times given."""
    if not times:
        raise measure.MeasureError("no step to judge")
    return max(times)


def figures(plot, vdd):
    t = plot["time"]
    half = vdd / 2
    out = plot["v(outp)"] - plot["v(outn)"]
    p2 = plot["v(p2)"]
    starts = measure.crossings(t, p2, half, "rise")
    stops = measure.crossings(t, p2, half, "fall")
    # the two long P2 phases are the ones that last over 500 ns
    steps = []
    for start in starts:
        later = stops[stops > start]
        if later.size and later[0] - start > 500e-9:
            steps.append((start, later[0]))
    if len(steps) != 2:
        raise measure.MeasureError(f"expected two long P2 phases, found {len(steps)}")
    result = {}
    times = []
    for name, (start, stop) in zip(("up", "down"), steps):
        settle, step = step_settling(t, out, start, stop - GUARD)
        times.append(settle)
        result[f"t_{name}_ns"] = settle * 1e9
        result[f"step_{name}_v"] = step
    result["t_settle_ns"] = worst(times) * 1e9
    return result


def main():
    plot = bench.load("settle.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
