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

The chopper toggles once a period, between P1's fall and P2's rise. Its input
pair (CIS, CIX) must break, both low, and its output pair (COS, COX) make,
both high, at every toggle; the break and make are the times spent so, less
any time spent the other way. The lead runs from P1's fall to the moment the
first chop gate leaves its rail (10 % of VDDA away from it), the lag from the
moment the last one reaches its new rail (within 10 %) to P2's rise, so that
the whole of every chop edge lies between them. While RST is asserted the
chopper stays straight (CIS and COS high) with no edge at all.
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

# chopper gates: straight switch first, crossed second
CHOP_INPUT = ("v(xdut.cis)", "v(xdut.cix)")
CHOP_OUTPUT = ("v(xdut.cos)", "v(xdut.cox)")
RESET = "v(xdut.rst)"
LEAST_TOGGLES = 4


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


def _time_spent(t, wave, level, start, stop, above):
    """Time within [start, stop] for which wave lies above (or below) level."""
    cuts = [start, stop]
    for edge in ("rise", "fall"):
        found = measure.crossings(t, wave, level, edge)
        cuts.extend(found[(found > start) & (found < stop)])
    cuts = np.sort(cuts)
    values = np.interp((cuts[:-1] + cuts[1:]) / 2, t, wave)
    inside = values > level if above else values < level
    return float(np.sum(np.diff(cuts)[inside]))


def _chop_state(plot, level, at):
    """'straight', 'crossed' or None (any other combination) at the given time."""
    t = plot["time"]
    high = [measure.sample(t, plot[name], at)[0] > level for name in CHOP_INPUT + CHOP_OUTPUT]
    if high == [True, False, True, False]:
        return "straight"
    if high == [False, True, False, True]:
        return "crossed"
    return None


def _chop_edges(plot, level, start, stop):
    """Every 50 % crossing of the four chopper gates within [start, stop), by signal."""
    t = plot["time"]
    out = {}
    for name in CHOP_INPUT + CHOP_OUTPUT:
        found = np.concatenate([measure.crossings(t, plot[name], level, edge)
                                for edge in ("rise", "fall")])
        out[name] = np.sort(found[(found >= start) & (found < stop)])
    return out


def _chop_span(plot, vdd, start, stop, edges):
    """First departure from a rail and last arrival at one, of the gates that cross
    half of VDD within [start, stop).

    A gate that left before start counts as leaving at start; one that has not
    arrived by stop counts as arriving at stop.
    """
    t = plot["time"]
    first, last = np.inf, -np.inf
    for name, middle in edges.items():
        if middle.size == 0:
            continue
        wave = plot[name]
        leave = np.concatenate([measure.crossings(t, wave, 0.9 * vdd, "fall"),
                                measure.crossings(t, wave, 0.1 * vdd, "rise")])
        reach = np.concatenate([measure.crossings(t, wave, 0.1 * vdd, "fall"),
                                measure.crossings(t, wave, 0.9 * vdd, "rise")])
        leave = leave[(leave >= start) & (leave <= middle[0])]
        reach = reach[(reach >= middle[-1]) & (reach < stop)]
        first = min(first, leave.min() if leave.size else start)
        last = max(last, reach.max() if reach.size else stop)
    return first, last


def reset_faults(plot, vdd):
    """Chopper edges, and a state other than straight, while RST is asserted.

    RST counts as asserted from the time it first reaches 90 % of VDD, once the
    supplies are up, until it falls through half of VDD.
    """
    t = plot["time"]
    start = measure.first_crossing(t, plot[RESET], 0.9 * vdd, "rise")
    stop = measure.first_crossing(t, plot[RESET], vdd / 2, "fall", after=start)
    edges = _chop_edges(plot, vdd / 2, start, stop)
    count = sum(found.size for found in edges.values())
    if _chop_state(plot, vdd / 2, start) != "straight":
        count += 1
    return count, stop


def toggles(plot, vdd, after):
    """Break, make, lead and lag at every falling CLK edge after 'after'.

    Only hand-overs that end at a later rising CLK edge are taken. A toggle is
    clean when each gate crosses half of VDD exactly once and the chopper goes
    from one whole state to the other.
    """
    t = plot["time"]
    level = vdd / 2
    clock = plot[CLOCK]
    falls = measure.crossings(t, clock, level, "fall")
    rises = measure.crossings(t, clock, level, "rise")
    out = []
    for start in falls[falls > after]:
        later = rises[rises > start]
        if later.size == 0:
            break
        stop = later[0]
        p1_off = measure.first_crossing(t, plot["v(xdut.p1)"], level, "fall", after=start)
        p2_on = measure.first_crossing(t, plot["v(xdut.p2)"], level, "rise", after=p1_off)
        if p2_on >= stop:
            raise measure.MeasureError(f"P1 does not fall and P2 rise in the half period after {start:.4g} s")

        edges = _chop_edges(plot, level, start, stop)
        every = np.concatenate(list(edges.values()))
        before = _chop_state(plot, level, start)
        after_state = _chop_state(plot, level, stop)
        clean = (all(found.size == 1 for found in edges.values())
                 and None not in (before, after_state) and before != after_state)
        item = {"at": start, "clean": clean}
        if every.size:
            inputs = [plot[name] for name in CHOP_INPUT]
            outputs = [plot[name] for name in CHOP_OUTPUT]
            item["break"] = (_time_spent(t, np.maximum(*inputs), level, start, stop, False)
                             - _time_spent(t, np.minimum(*inputs), level, start, stop, True))
            item["make"] = (_time_spent(t, np.minimum(*outputs), level, start, stop, True)
                            - _time_spent(t, np.maximum(*outputs), level, start, stop, False))
            first, last = _chop_span(plot, vdd, start, stop, edges)
            item["lead"] = first - p1_off
            item["lag"] = p2_on - last
        out.append(item)
    return out


def chop_figures(plot, vdd):
    faults, released = reset_faults(plot, vdd)
    found = toggles(plot, vdd, released)
    timed = [item for item in found if "break" in item]
    if len(timed) < LEAST_TOGGLES:
        raise measure.MeasureError(f"the chopper toggled {len(timed)} times, {LEAST_TOGGLES} needed")
    faults += sum(not item["clean"] for item in found)
    return {"chop_break_min_ns": min(item["break"] for item in timed) * 1e9,
            "chop_make_min_ns": min(item["make"] for item in timed) * 1e9,
            "chop_lead_min_ns": min(item["lead"] for item in timed) * 1e9,
            "chop_lag_min_ns": min(item["lag"] for item in timed) * 1e9,
            "chop_faults": faults,
            "chop_toggles": len(timed)}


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
            "handovers": len(found),
            **chop_figures(plot, vdd)}


def main():
    plot = bench.load("clkgap.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
