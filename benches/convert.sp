pumod convert: whole modulator at +0.25 of full scale, DC
*-------------------------------------------------------------------------------
* convert.sp  whole modulator converting a DC input
*-------------------------------------------------------------------------------
.include cells/pumod.spice

.param tper = 390.625n
.param tpd  = 10n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* +0.25 FS: 0.125 V differential about 0.6 V, 1 kOhm and 100 Ohm sources
VINP sinp 0 0.6625
VINN sinn 0 0.5375
RINP sinp vinp 1k
RINN sinn vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

* PD released at once; first CLK rising edge T/2 later
VPD  spd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD  spd pd 50
VCLK sclk 0 pulse(0 {vddd} {tpd+tper/2} 1n 1n {tper/2-1n} {tper})
RCLK sclk clk 50

* outputs
CDO dout   0 20f
CDV dvalid 0 20f

XDUT vdda vddd 0 clk pd vinp vinn vrefp vrefn dout dvalid pumod

* DVALID by the 5th edge (1.8 us), then 160 cycles and a margin: 64.8 us
.options method=gear reltol=1e-3
.control
save v(clk) v(dvalid) v(dout) i(vdda) i(vddd)
tran 1n 64.8u 0 2n
write convert.raw v(clk) v(dvalid) v(dout) i(vdda) i(vddd)
.endc
.end
