pumod settle: first integrator full-scale steps in both directions
*-------------------------------------------------------------------------------
* settle.sp  first integrator step settling, with its real bias and load
*-------------------------------------------------------------------------------
* The supplies ramp with PD high, then five reset cycles, then two cycles whose P2 lasts 1 us so that the output
* settles to its final value: +FS in with Y = 0 steps the output by +0.5 V,
* -FS in with Y = 1 steps it back by -0.5 V. A second integrator loads the
* first as in the modulator.

.param tper = 390.625n
.param half = {tper/2}
.param tpd  = 100n
.param r0   = {tpd + half}
.param r5   = {r0 + 5*tper}
.param f5   = {r5 + half}
.param r6   = {f5 + 1u}
.param f6   = {r6 + half}
.param r7   = {f6 + 1u}

* supplies ramped from 0 in 20 ns, so the run starts from a known state
VDDA vdda 0 pwl(0 0 20n {vdd})
VDDD vddd 0 pwl(0 0 20n {vddd})

* input: +FS sampled in cycle 5, -FS in cycle 6
VINP sinp 0 pwl(0 0.85 {f5+200n} 0.85 {f5+201n} 0.35)
VINN sinn 0 pwl(0 0.35 {f5+200n} 0.35 {f5+201n} 0.85)
RINP sinp vinp 1k
RINN sinn vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

* power-down release and clock, 50 Ohm, 1 ns edges
VPD  spd 0 pwl(0 0 20n {vdd} {tpd} {vdd} {tpd+1n} 0)
RPD  spd pd 50
VCLK sclk 0 pwl(0 0
+ {r0-0.5n} 0 {r0+0.5n} {vdd} {r0+half-0.5n} {vdd} {r0+half+0.5n} 0
+ {r0+tper-0.5n} 0 {r0+tper+0.5n} {vdd} {r0+tper+half-0.5n} {vdd} {r0+tper+half+0.5n} 0
+ {r0+2*tper-0.5n} 0 {r0+2*tper+0.5n} {vdd} {r0+2*tper+half-0.5n} {vdd} {r0+2*tper+half+0.5n} 0
+ {r0+3*tper-0.5n} 0 {r0+3*tper+0.5n} {vdd} {r0+3*tper+half-0.5n} {vdd} {r0+3*tper+half+0.5n} 0
+ {r0+4*tper-0.5n} 0 {r0+4*tper+0.5n} {vdd} {r0+4*tper+half-0.5n} {vdd} {r0+4*tper+half+0.5n} 0
+ {r5-0.5n} 0 {r5+0.5n} {vdd} {f5-0.5n} {vdd} {f5+0.5n} 0
+ {r6-0.5n} 0 {r6+0.5n} {vdd} {f6-0.5n} {vdd} {f6+0.5n} 0
+ {r7-0.5n} 0 {r7+0.5n} {vdd})
RCLK sclk clk 50

* decision and reset through standard-cell drivers
VY   sy 0 pwl(0 0 {r6+50n} 0 {r6+51n} {vdd})
RY   sy yd 50
XBY  y yd vdda 0 sg13g2_buf_2
XIY  yb y vdda 0 sg13g2_inv_1
VRST srst 0 pwl(0 0 20n {vdd} {r5+50n} {vdd} {r5+51n} 0)
RRST srst rstd 50
XBR  rst rstd vdda 0 sg13g2_buf_1

* bias, clocks, integrator under test and its load
XBIAS vdda 0 pd ib1 ib2 vcmi pumod_bias
XCLK  vdda 0 pd clk y yb p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb pumod_clkgen
XINT1 vdda 0 pd rst ib1 vcmi vinp vinn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb outp outn pumod_int
XINT2 vdda 0 pd rst ib2 vcmi outp outn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb out2p out2n pumod_int

* the modulator's wiring between the blocks (as in cells/pumod.spice): the clock
* generator is drawn and its extraction holds only its own wires
XWP1 p1   0 cparasitic c=20f
XWQ1 p1b  0 cparasitic c=20f
XWD1 p1d  0 cparasitic c=20f
XWE1 p1db 0 cparasitic c=20f
XWP2 p2   0 cparasitic c=20f
XWQ2 p2b  0 cparasitic c=20f
XWDP d2p  0 cparasitic c=15f
XWEP d2pb 0 cparasitic c=15f
XWDN d2n  0 cparasitic c=15f
XWEN d2nb 0 cparasitic c=15f
XW1P outp 0 cparasitic c=10f
XW1N outn 0 cparasitic c=10f
XWVC vcmi 0 cparasitic c=20f
XWB1 ib1  0 cparasitic c=10f
XWB2 ib2  0 cparasitic c=10f

* 0.25 ns maximum step: with 1 ns, half the run time, the run at ff -40 C stopped
* with NaN at a CLK edge in CI (design notes, section 9)
.options method=gear reltol=1e-4
.control
save v(clk) v(p2) v(outp) v(outn)
tran 0.1n 4.68u 0 0.25n uic
write settle.raw v(clk) v(p2) v(outp) v(outn)
.endc
.end
