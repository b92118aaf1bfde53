pumod clkgap: clock phases in the whole modulator after power-down release
*-------------------------------------------------------------------------------
* clkgap.sp  non-overlap of the clock phases with their real loads
*-------------------------------------------------------------------------------
* The clock generator drives both integrators, the comparator and their wiring
* as in the modulator. Input at zero, so Y toggles and both gated DAC phases
* occur once RST has fallen on the 3rd CLK rising edge. The chopper is held
* straight through power-down and RST, then toggles at each falling CLK edge.
.include cells/pumod.spice

.param tper = 390.625n
.param th   = {tper/2}
.param tpd  = 100n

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

* eight clock periods after the release
* Gear integration, as in the powerup deck: under the trapezoidal rule the run
* at ss 125 C stopped in the quiet high half of the first period, with PSP
* iterates beyond 100 V in the bias's long start-up stack and then NaN.
.options method=gear reltol=1e-3
.control
save v(clk) v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db) v(xdut.p2) v(xdut.p2b) v(xdut.d2p) v(xdut.d2pb) v(xdut.d2n) v(xdut.d2nb) v(xdut.cis) v(xdut.cix) v(xdut.cos) v(xdut.cox) v(xdut.rst)
tran 1n 3.3u 0 5n uic
write clkgap.raw v(clk) v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db) v(xdut.p2) v(xdut.p2b) v(xdut.d2p) v(xdut.d2pb) v(xdut.d2n) v(xdut.d2nb) v(xdut.cis) v(xdut.cix) v(xdut.cos) v(xdut.cox) v(xdut.rst)
.endc
.end
