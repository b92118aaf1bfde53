#-------------------------------------------------------------------------------
# wake.py  wake bench figures from power-down release
#-------------------------------------------------------------------------------
"""Figures of the wake bench, as means over whole clock periods ending at CLK rising edges.

The check period is the one ending at or before 2.0 us (and 1.0 us) after PD falls; the
final value is the mean over the last four periods of the record, so both sit on the same
clock phase.
"""

import numpy as np

from . import bench, measure


def figures(plot, vdd):
    t = plot["time"]
    half = vdd / 2
    clock = plot["v(clk)"]
    t_pd = measure.first_crossing(t, plot["v(pd)"], half, "fall")
    t_valid = measure.first_crossing(t, plot["v(dvalid)"], half, "rise", after=t_pd)
    t_run = measure.first_crossing(t, plot["v(xdut.rst)"], half, "fall", after=t_pd)

    # sleep current over the last microsecond before release
    idda = -plot["i(vdda)"]
    out = {"sleep_ua": measure.mean(t, idda, t_pd - 1.0e-6, t_pd - 20e-9) * 1e6,
           "dvalid_us": (t_valid - t_pd) * 1e6,
           "rst_edges": measure.edges_to(t, clock, half, t_pd, t_run),
           "dvalid_edges": measure.edges_to(t, clock, half, t_pd, t_valid)}

    bias = plot["v(xdut.xbias.nres)"]
    cm1 = (plot["v(xdut.out1p)"] + plot["v(xdut.out1n)"]) / 2
    cm2 = (plot["v(xdut.out2p)"] + plot["v(xdut.out2n)"]) / 2
    final = {name: measure.final_mean(t, wave, clock, half)
             for name, wave in (("bias", bias), ("cm1", cm1), ("cm2", cm2))}

    for suffix, delay in (("", 2.0e-6), ("_1us", 1.0e-6)):
        edge = measure.last_edge_before(t, clock, half, t_pd + delay)
        check = {name: measure.period_mean(t, wave, clock, half, edge)
                 for name, wave in (("bias", bias), ("cm1", cm1), ("cm2", cm2))}
        out[f"bias_err{suffix}_pct"] = abs(check["bias"] - final["bias"]) / abs(final["bias"]) * 100
        out[f"cm1_err{suffix}_mv"] = abs(check["cm1"] - final["cm1"]) * 1e3
        out[f"cm2_err{suffix}_mv"] = abs(check["cm2"] - final["cm2"]) * 1e3

    out["cm1_final_v"] = final["cm1"]
    out["cm2_final_v"] = final["cm2"]
    return out


def main():
    plot = bench.load("wake.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
