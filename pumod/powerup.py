#-------------------------------------------------------------------------------
# powerup.py  powerup bench figures: outputs held through a supply ramp
#-------------------------------------------------------------------------------
"""DVALID, DOUT and RST from a supply ramp with PD high until the release.

Before PD falls, DVALID and DOUT must never pass half of VDDD and RST must stay
above it once VDDD has reached 90 % of its final value; after the release,
DVALID rises on the count: RST falls on the 3rd CLK rising edge after PD falls and
DVALID rises on the 4th, counted by the edges before each.
"""

import numpy as np

from . import bench, measure


def figures(plot, vdd):
    t = plot["time"]
    half = vdd / 2
    t_pd = measure.first_crossing(t, plot["v(pd)"], half, "fall")
    t_up = measure.first_crossing(t, plot["v(vddd)"], 0.9 * vdd, "rise")

    before = t < t_pd
    powered = before & (t >= t_up)
    if not np.any(powered):
        raise measure.MeasureError("no time between the supply ramp and the release")
    early = {
        "dvalid_early": int(np.max(plot["v(dvalid)"][before]) > half),
        "dout_early": int(np.max(plot["v(dout)"][before]) > half),
        "rst_low_early": int(np.min(plot["v(xdut.rst)"][powered]) < half),
    }
    t_valid = measure.first_crossing(t, plot["v(dvalid)"], half, "rise", after=t_pd)
    t_run = measure.first_crossing(t, plot["v(xdut.rst)"], half, "fall", after=t_pd)
    clock = plot["v(clk)"]
    return {**early, "dvalid_us": (t_valid - t_pd) * 1e6,
            "rst_edges": measure.edges_to(t, clock, half, t_pd, t_run),
            "dvalid_edges": measure.edges_to(t, clock, half, t_pd, t_valid)}


def main():
    plot = bench.load("powerup.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
