pumod convert: whole modulator at +0.25 of full scale, DC
*-------------------------------------------------------------------------------
* convert.sp  whole modulator converting a DC input
*-------------------------------------------------------------------------------
.include cells/pumod.spice

.param tper = 390.625n
.param th   = {tper/2}
.param tpd  = 100n
.param vin_fs = 0.25

.include benches/supply_release.inc

* DC input in parts of full scale (+0.25: 0.125 V differential) about 0.6 V,
* 1 kOhm and 100 Ohm sources
VINP sinp 0 {0.6 + vin_fs*0.25}
VINN sinn 0 {0.6 - vin_fs*0.25}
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

* DVALID by the 4th edge (1.47 us), the 160th bit at the 164th edge (63.97 us)
.options method=trap reltol=1e-3
.control
save v(clk) v(dvalid) v(dout) i(vdda) i(vddd)
tran 1n 64.3u 0 5n uic
write convert.raw v(clk) v(dvalid) v(dout) i(vdda) i(vddd)
.endc
.end
