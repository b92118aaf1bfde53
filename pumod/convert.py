#-------------------------------------------------------------------------------
# convert.py  convert bench figures: ones density and supply current
#-------------------------------------------------------------------------------
"""Ones density of DOUT over the 160 CLK cycles after DVALID rises, and the mean supply
current (VDDA plus VDDD) over the same cycles.

DOUT changes on CLK falling edges, so it is sampled at the rising edges, the first one after
DVALID rises being the first valid bit.
"""

from . import bench, measure

CYCLES = 160


def figures(plot, vdd):
    t = plot["time"]
    half = vdd / 2
    clock = plot["v(clk)"]
    t_valid = measure.first_crossing(t, plot["v(dvalid)"], half, "rise")
    density = measure.ones_density(t, clock, plot["v(dout)"], half, t_valid, CYCLES)

    edges = measure.crossings(t, clock, half, "rise")
    edges = edges[edges > t_valid]
    current = -(plot["i(vdda)"] + plot["i(vddd)"])
    idd = measure.mean(t, current, edges[0], edges[CYCLES - 1])
    return {"ones_density": density, "idd_ua": idd * 1e6, "dvalid_us": t_valid * 1e6}


def main():
    plot = bench.load("convert.raw")
    bench.report(figures(plot, bench.supply()))


if __name__ == "__main__":
    main()
