pumod offset: first integrator input offset, chopper held then running
*-------------------------------------------------------------------------------
* offset.sp  first integrator offset at zero input, chopper held and running
*-------------------------------------------------------------------------------
* Zero input, and Y toggled every period by a flip-flop on P1, as the
* comparator would give it, so the reference steps cancel over two periods. The
* clock generator's chopper is held straight through its RST pin (HOLD here)
* for eight periods after the integrators' reset, then runs. The post script
* takes the output's drift over whole chopper periods in each part.

.param tper  = 390.625n
.param th    = {tper/2}
.param tpd   = 100n
.param r0    = {tpd + th}
.param trst  = {r0 + 2*tper + 50n}
.param thold = {r0 + 10*tper + 50n}

.include benches/supply_release.inc
.include benches/clock.inc

* zero input, references, 1 kOhm and 100 Ohm sources
VINP sinp  0 0.6
VINN sinn  0 0.6
RINP sinp  vinp 1k
RINN sinn  vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

* reset of the integrators and hold of the chopper, through standard-cell drivers
* Corners 0.25 ns apart through each edge and the 8 ns after it (step control,
* as in benches/clock.inc).
VRST srst 0 pwl(0 0 20n {vdd}
+ {trst} {vdd} {trst+0.25n} {3*vdd/4} {trst+0.5n} {vdd/2} {trst+0.75n} {vdd/4} {trst+1n} 0 {trst+1.25n} 0 {trst+1.5n} 0 {trst+1.75n} 0
+ {trst+2n} 0 {trst+2.25n} 0 {trst+2.5n} 0 {trst+2.75n} 0 {trst+3n} 0 {trst+3.25n} 0 {trst+3.5n} 0 {trst+3.75n} 0
+ {trst+4n} 0 {trst+4.25n} 0 {trst+4.5n} 0 {trst+4.75n} 0 {trst+5n} 0 {trst+5.25n} 0 {trst+5.5n} 0 {trst+5.75n} 0
+ {trst+6n} 0 {trst+6.25n} 0 {trst+6.5n} 0 {trst+6.75n} 0 {trst+7n} 0 {trst+7.25n} 0 {trst+7.5n} 0 {trst+7.75n} 0
+ {trst+8n} 0 {trst+8.25n} 0 {trst+8.5n} 0 {trst+8.75n} 0 {trst+9n} 0)
RRST srst rstd 50
XBR  rst rstd vdda 0 sg13g2_buf_1
VHLD shold 0 pwl(0 0 20n {vdd}
+ {thold} {vdd} {thold+0.25n} {3*vdd/4} {thold+0.5n} {vdd/2} {thold+0.75n} {vdd/4} {thold+1n} 0 {thold+1.25n} 0 {thold+1.5n} 0 {thold+1.75n} 0
+ {thold+2n} 0 {thold+2.25n} 0 {thold+2.5n} 0 {thold+2.75n} 0 {thold+3n} 0 {thold+3.25n} 0 {thold+3.5n} 0 {thold+3.75n} 0
+ {thold+4n} 0 {thold+4.25n} 0 {thold+4.5n} 0 {thold+4.75n} 0 {thold+5n} 0 {thold+5.25n} 0 {thold+5.5n} 0 {thold+5.75n} 0
+ {thold+6n} 0 {thold+6.25n} 0 {thold+6.5n} 0 {thold+6.75n} 0 {thold+7n} 0 {thold+7.25n} 0 {thold+7.5n} 0 {thold+7.75n} 0
+ {thold+8n} 0 {thold+8.25n} 0 {thold+8.5n} 0 {thold+8.75n} 0 {thold+9n} 0)
RHLD shold holdd 50
XBH  hold holdd vdda 0 sg13g2_buf_1

* decision: toggles on P1's rise, after the gated reference phases have fallen
XIR  rstb rst vdda 0 sg13g2_inv_1
XFY  yq yqb p1 yqb rstb vdda 0 sg13g2_dfrbp_1
XBY  y yq vdda 0 sg13g2_buf_2
XIY  yb y vdda 0 sg13g2_inv_1

* bias, clocks, integrator under test and its load, whose chopper is held
XBIAS vdda 0 pd ib1 ib2 vcmi pumod_bias
XCLK  vdda 0 pd hold clk y yb p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb
+ cis cix cos cox pumod_clkgen
XINT1 vdda 0 pd rst ib1 vcmi vinp vinn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb cis cix cos cox outp outn pumod_int
XINT2 vdda 0 pd rst ib2 vcmi outp outn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb vdda 0 vdda 0 out2p out2n pumod_int

* the modulator's wiring between the blocks (as in cells/pumod.spice)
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
XWCS cis  0 cparasitic c=15f
XWCX cix  0 cparasitic c=15f
XWOS cos  0 cparasitic c=15f
XWOX cox  0 cparasitic c=15f
XWY  y    0 cparasitic c=10f
XWYB yb   0 cparasitic c=10f
XW1P outp 0 cparasitic c=10f
XW1N outn 0 cparasitic c=10f
XWVC vcmi 0 cparasitic c=20f
XWB1 ib1  0 cparasitic c=10f
XWB2 ib2  0 cparasitic c=10f

* The offset is a drift of tens of microvolts a period on a 0.25 V swing: gear
* with reltol 1e-4, as the settle deck, and a 2 ns maximum step.
.options method=gear reltol=1e-4
.control
save v(clk) v(rst) v(hold) v(cis) v(outp) v(outn)
* to 5 ns after the 17th CLK rising edge, r0 + 16 tper
tran 0.1n 6.551u 0 2n uic
write offset.raw v(clk) v(rst) v(hold) v(cis) v(outp) v(outn)
.endc
.end
