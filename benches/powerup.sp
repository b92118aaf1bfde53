pumod powerup: supplies ramped with PD high, then power-down release
*-------------------------------------------------------------------------------
* powerup.sp  whole modulator from a supply ramp with PD held high
*-------------------------------------------------------------------------------
* PD follows VDDD up, as the port table requires, and falls 2 us after the
* 10 us ramps end. DVALID must stay low and RST high until the release count.
.include cells/pumod.spice

.param tper = 390.625n
.param th   = {tper/2}
.param tpd  = 12u

* supplies ramped from 0; the run starts from every node at 0 (uic), as the
* supplies and PD do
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

* PD high with VDDD, falling at tpd, with step-control corners (clock.inc)
VPD  spd 0 pwl(0 0 10u {vddd} {tpd} {vddd} {tpd+0.25n} {3*vddd/4} {tpd+0.5n} {vddd/2}
+ {tpd+0.75n} {vddd/4} {tpd+1n} 0 {tpd+2n} 0 {tpd+3n} 0 {tpd+4n} 0 {tpd+5n} 0 {tpd+6n} 0
+ {tpd+8n} 0 {tpd+10n} 0 {tpd+15n} 0 {tpd+20n} 0 {tpd+25n} 0 {tpd+30n} 0 {tpd+35n} 0 {tpd+40n} 0)
RPD  spd pd 50

.include benches/clock.inc

* outputs
CDO dout   0 20f
CDV dvalid 0 20f

XDUT vdda vddd 0 clk pd vinp vinn vrefp vrefn dout dvalid pumod

.options method=gear reltol=1e-3
.control
save v(clk) v(pd) v(dvalid) v(dout) v(xdut.rst) v(vddd)
tran 1n 14.5u 0 5n uic
write powerup.raw v(clk) v(pd) v(dvalid) v(dout) v(xdut.rst) v(vddd)
.endc
.end
