pumod wake: power-down release of the whole modulator, input at zero
*-------------------------------------------------------------------------------
* wake.sp  whole modulator from power-down release
*-------------------------------------------------------------------------------
.include cells/pumod.spice

.param tper = 390.625n
.param th   = {tper/2}
.param tpd  = 2u

.include benches/supply_release.inc

* input at zero, references, 1 kOhm and 100 Ohm sources
VINP sinp 0 0.6
VINN sinn 0 0.6
RINP sinp vinp 1k
RINN sinn vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

.include benches/clock.inc

* outputs
CDO dout   0 20f
CDV dvalid 0 20f

XDUT vdda vddd 0 clk pd vinp vinn vrefp vrefn dout dvalid pumod

.options method=trap reltol=1e-3
.control
save v(clk) v(pd) v(dvalid) v(xdut.rst) v(xdut.xbias.nres) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) i(vdda) i(vddd)
tran 1n 14u 0 5n uic
write wake.raw v(clk) v(pd) v(dvalid) v(xdut.rst) v(xdut.xbias.nres) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) i(vdda) i(vddd)
.endc
.end
