#-------------------------------------------------------------------------------
# clkgap.py  clkgap bench figures: non-overlap and dead time of the phases
#-------------------------------------------------------------------------------
"""Non-overlap gap and dead time of the clock phases, at each CLK edge.

Each CLK edge hands the switches from one phase group to the other. A phase is
on above half of VDDA, its complement below. The gap of a hand-over runs from
the last turn-off edge of the leaving group to the first turn-on edge of the
entering one; it is negative where they overlap. The dead time runs from the
first turn-off edge to the last turn-on edge, so it holds the early and late
phases as well as the gap. A CLK edge at which the leaving group has no
turn-off edge is no hand-over; the first P2, which power-down release starts,
follows no CLK edge at all.
"""

import numpy as np

from . import bench, measure

# true phases and complements of each group; D2P and D2N are gated by Y, so
# only one of them is on in a P2
PHASE1 = {"true": ["v(xdut.p1)", "v(xdut.p1d)"], "bar": ["v(xdut.p1b)", "v(xdut.p1db)"]}
PHASE2 = {"true": ["v(xdut.p2)", "v(xdut.d2p)", "v(xdut.d2n)"],
          "bar": ["v(xdut.p2b)", "v(xdut.d2pb)", "v(xdut.d2nb)"]}
CLOCK = "v(clk)"
LEAST_HANDOVERS = 8


def _edges(plot, group, turning, level, start, stop):
    """Times at which the group's phases turn on or off within [start, stop)."""
    t = plot["time"]
    true_edge = "rise" if turning == "on" else "fall"
    bar_edge = "fall" if turning == "on" else "rise"
    times = []
    for names, edge in ((group["true"], true_edge), (group["bar"], bar_edge)):
        for name in names:
            found = measure.crossings(t, plot[name], level, edge)
            times.extend(found[(found >= start) & (found < stop)])
    return np.array(times)


def handovers(plot, vdd):
    """Gap and dead time of every hand-over, with the entering group (1 or 2)."""
    t = plot["time"]
    level = vdd / 2
    clock = plot[CLOCK]
    rises = measure.crossings(t, clock, level, "rise")
    falls = measure.crossings(t, clock, level, "fall")
    starts = sorted([(time, 1) for time in rises] + [(time, 2) for time in falls])
    stops = [time for time, _ in starts[1:]] + [t[-1]]

    out = []
    for (start, entering), stop in zip(starts, stops):
        leaving_group, entering_group = (PHASE2, PHASE1) if entering == 1 else (PHASE1, PHASE2)
        off = _edges(plot, leaving_group, "off", level, start, stop)
        on = _edges(plot, entering_group, "on", level, start, stop)
        if off.size == 0:
            continue
        if on.size == 0:
            raise measure.MeasureError(f"no phase turns on after the CLK edge at {start:.4g} s")
        out.append({"entering": entering, "at": start,
                    "gap": on.min() - off.max(), "dead": on.max() - off.min()})
    return out


def figures(plot, vdd):
    found = handovers(plot, vdd)
    if len(found) < LEAST_HANDOVERS:
        raise measure.MeasureError(f"only {len(found)} phase hand-overs, {LEAST_HANDOVERS} needed")
    for name in ("v(xdut.d2p)", "v(xdut.d2n)"):
        if measure.crossings(plot["time"], plot[name], vdd / 2, "rise").size == 0:
            raise measure.MeasureError(f"{name} never rises: its gap is not measured")

    gap = np.array([item["gap"] for item in found])
    dead = np.array([item["dead"] for item in found])
    into_1 = np.array([item["entering"] == 1 for item in found])
    if into_1.all() or not into_1.any():
        raise measure.MeasureError("the hand-overs do not alternate between the phases")
    return {"gap_min_ns": gap.min() * 1e9,
            "dead_max_ns": dead.max() * 1e9,
            "gap_p1_min_ns": gap[into_1].min() * 1e9,
            "gap_p2_min_ns": gap[~into_1].min() * 1e9,
            "handovers": len(found)}


def main():
    plot = bench.load("clkgap.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
