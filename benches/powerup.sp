pumod powerup: supplies ramped with PD high, then power-down release
*-------------------------------------------------------------------------------
* powerup.sp  whole modulator from a supply ramp with PD held high
*-------------------------------------------------------------------------------
* PD follows VDDD up, as the port table requires, and falls 2 us after the
* 10 us ramps end. DVALID must stay low and RST high until the release count.
.include cells/pumod.spice

.param tper = 390.625n
.param tpd  = 12u

* supplies ramped from 0
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})

* input at zero, references, 1 kOhm and 100 Ohm sources
VINP sinp 0 0.6
VINN sinn 0 0.6
RINP sinp vinp 1k
RINN sinn vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

* PD high with VDDD, falling at tpd; CLK low until T/2 later
VPD  spd 0 pwl(0 0 10u {vddd} {tpd} {vddd} {tpd+1n} 0)
RPD  spd pd 50
VCLK sclk 0 pulse(0 {vddd} {tpd+tper/2} 1n 1n {tper/2-1n} {tper})
RCLK sclk clk 50

* outputs
CDO dout   0 20f
CDV dvalid 0 20f

XDUT vdda vddd 0 clk pd vinp vinn vrefp vrefn dout dvalid pumod

.options method=gear reltol=1e-3
.control
save v(clk) v(pd) v(dvalid) v(dout) v(xdut.rst) v(vddd)
tran 1n 14.5u 0 5n
write powerup.raw v(clk) v(pd) v(dvalid) v(dout) v(xdut.rst) v(vddd)
.endc
.end
