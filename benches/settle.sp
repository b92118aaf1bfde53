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
* the other CLK edges, the decision, reset and input edges
.param f0 = {r0 + half} r1 = {r0 + tper} f1 = {r1 + half} r2 = {r0 + 2*tper} f2 = {r2 + half}
.param r3 = {r0 + 3*tper} f3 = {r3 + half} r4 = {r0 + 4*tper} f4 = {r4 + half}
.param ty = {r6 + 50n} trst = {r5 + 50n} tin = {f5 + 200n}

* Step control. Each corner of a PWL source is a breakpoint, after which ngspice
* restarts with a short step. Every 1 ns edge carries corners 0.25 ns apart
* through its ramp and the 8 ns of switching after it (PD: then 0.5 ns apart for
* the 40 ns of bias start-up), as benches/clock.inc does, so no Newton step of
* the kit's PSP model spans a logic or bootstrap transition; the waveforms are
* the plain 1 ns ramps and levels. Without them a 1 ns maximum step let the run
* at ff -40 C stop with NaN at a CLK edge (design notes, section 9, S12).

* supplies ramped from 0 in 20 ns, so the run starts from a known state
VDDA vdda 0 pwl(0 0 20n {vdd})
VDDD vddd 0 pwl(0 0 20n {vddd})

* input: +FS sampled in cycle 5, -FS in cycle 6
VINP sinp 0 pwl(0 0.85
+ {tin} 0.85 {tin+0.25n} 0.725 {tin+0.5n} 0.6 {tin+0.75n} 0.475 {tin+1n} 0.35 {tin+1.25n} 0.35 {tin+1.5n} 0.35 {tin+1.75n} 0.35
+ {tin+2n} 0.35 {tin+2.25n} 0.35 {tin+2.5n} 0.35 {tin+2.75n} 0.35 {tin+3n} 0.35 {tin+3.25n} 0.35 {tin+3.5n} 0.35 {tin+3.75n} 0.35
+ {tin+4n} 0.35 {tin+4.25n} 0.35 {tin+4.5n} 0.35 {tin+4.75n} 0.35 {tin+5n} 0.35 {tin+5.25n} 0.35 {tin+5.5n} 0.35 {tin+5.75n} 0.35
+ {tin+6n} 0.35 {tin+6.25n} 0.35 {tin+6.5n} 0.35 {tin+6.75n} 0.35 {tin+7n} 0.35 {tin+7.25n} 0.35 {tin+7.5n} 0.35 {tin+7.75n} 0.35
+ {tin+8n} 0.35 {tin+8.25n} 0.35 {tin+8.5n} 0.35 {tin+8.75n} 0.35 {tin+9n} 0.35)
VINN sinn 0 pwl(0 0.35
+ {tin} 0.35 {tin+0.25n} 0.475 {tin+0.5n} 0.6 {tin+0.75n} 0.725 {tin+1n} 0.85 {tin+1.25n} 0.85 {tin+1.5n} 0.85 {tin+1.75n} 0.85
+ {tin+2n} 0.85 {tin+2.25n} 0.85 {tin+2.5n} 0.85 {tin+2.75n} 0.85 {tin+3n} 0.85 {tin+3.25n} 0.85 {tin+3.5n} 0.85 {tin+3.75n} 0.85
+ {tin+4n} 0.85 {tin+4.25n} 0.85 {tin+4.5n} 0.85 {tin+4.75n} 0.85 {tin+5n} 0.85 {tin+5.25n} 0.85 {tin+5.5n} 0.85 {tin+5.75n} 0.85
+ {tin+6n} 0.85 {tin+6.25n} 0.85 {tin+6.5n} 0.85 {tin+6.75n} 0.85 {tin+7n} 0.85 {tin+7.25n} 0.85 {tin+7.5n} 0.85 {tin+7.75n} 0.85
+ {tin+8n} 0.85 {tin+8.25n} 0.85 {tin+8.5n} 0.85 {tin+8.75n} 0.85 {tin+9n} 0.85)
RINP sinp vinp 1k
RINN sinn vinn 1k
VRP  srefp 0 0.85
VRN  srefn 0 0.35
RRP  srefp vrefp 100
RRN  srefn vrefn 100

* power-down release and clock, 50 Ohm, 1 ns edges; CLK edges centred on r0..r7, f0..f6
VPD  spd 0 pwl(0 0 20n {vdd}
+ {tpd} {vdd} {tpd+0.25n} {3*vdd/4} {tpd+0.5n} {vdd/2} {tpd+0.75n} {vdd/4} {tpd+1n} 0 {tpd+1.25n} 0 {tpd+1.5n} 0 {tpd+1.75n} 0
+ {tpd+2n} 0 {tpd+2.25n} 0 {tpd+2.5n} 0 {tpd+2.75n} 0 {tpd+3n} 0 {tpd+3.25n} 0 {tpd+3.5n} 0 {tpd+3.75n} 0
+ {tpd+4n} 0 {tpd+4.25n} 0 {tpd+4.5n} 0 {tpd+4.75n} 0 {tpd+5n} 0 {tpd+5.25n} 0 {tpd+5.5n} 0 {tpd+5.75n} 0
+ {tpd+6n} 0 {tpd+6.25n} 0 {tpd+6.5n} 0 {tpd+6.75n} 0 {tpd+7n} 0 {tpd+7.25n} 0 {tpd+7.5n} 0 {tpd+7.75n} 0
+ {tpd+8n} 0 {tpd+8.25n} 0 {tpd+8.5n} 0 {tpd+8.75n} 0 {tpd+9n} 0 {tpd+9.5n} 0 {tpd+10n} 0 {tpd+10.5n} 0
+ {tpd+11n} 0 {tpd+11.5n} 0 {tpd+12n} 0 {tpd+12.5n} 0 {tpd+13n} 0 {tpd+13.5n} 0 {tpd+14n} 0 {tpd+14.5n} 0
+ {tpd+15n} 0 {tpd+15.5n} 0 {tpd+16n} 0 {tpd+16.5n} 0 {tpd+17n} 0 {tpd+17.5n} 0 {tpd+18n} 0 {tpd+18.5n} 0
+ {tpd+19n} 0 {tpd+19.5n} 0 {tpd+20n} 0 {tpd+20.5n} 0 {tpd+21n} 0 {tpd+21.5n} 0 {tpd+22n} 0 {tpd+22.5n} 0
+ {tpd+23n} 0 {tpd+23.5n} 0 {tpd+24n} 0 {tpd+24.5n} 0 {tpd+25n} 0 {tpd+25.5n} 0 {tpd+26n} 0 {tpd+26.5n} 0
+ {tpd+27n} 0 {tpd+27.5n} 0 {tpd+28n} 0 {tpd+28.5n} 0 {tpd+29n} 0 {tpd+29.5n} 0 {tpd+30n} 0 {tpd+30.5n} 0
+ {tpd+31n} 0 {tpd+31.5n} 0 {tpd+32n} 0 {tpd+32.5n} 0 {tpd+33n} 0 {tpd+33.5n} 0 {tpd+34n} 0 {tpd+34.5n} 0
+ {tpd+35n} 0 {tpd+35.5n} 0 {tpd+36n} 0 {tpd+36.5n} 0 {tpd+37n} 0 {tpd+37.5n} 0 {tpd+38n} 0 {tpd+38.5n} 0
+ {tpd+39n} 0 {tpd+39.5n} 0 {tpd+40n} 0 {tpd+40.5n} 0 {tpd+41n} 0)
RPD  spd pd 50
VCLK sclk 0 pwl(0 0
+ {r0-0.5n} 0 {r0-0.25n} {vdd/4} {r0} {vdd/2} {r0+0.25n} {3*vdd/4} {r0+0.5n} {vdd}
+ {r0+0.75n} {vdd} {r0+1n} {vdd} {r0+1.25n} {vdd} {r0+1.5n} {vdd} {r0+1.75n} {vdd} {r0+2n} {vdd} {r0+2.25n} {vdd} {r0+2.5n} {vdd}
+ {r0+2.75n} {vdd} {r0+3n} {vdd} {r0+3.25n} {vdd} {r0+3.5n} {vdd} {r0+3.75n} {vdd} {r0+4n} {vdd} {r0+4.25n} {vdd} {r0+4.5n} {vdd}
+ {r0+4.75n} {vdd} {r0+5n} {vdd} {r0+5.25n} {vdd} {r0+5.5n} {vdd} {r0+5.75n} {vdd} {r0+6n} {vdd} {r0+6.25n} {vdd} {r0+6.5n} {vdd}
+ {r0+6.75n} {vdd} {r0+7n} {vdd} {r0+7.25n} {vdd} {r0+7.5n} {vdd} {r0+7.75n} {vdd} {r0+8n} {vdd} {r0+8.25n} {vdd} {r0+8.5n} {vdd}
+ {f0-0.5n} {vdd} {f0-0.25n} {3*vdd/4} {f0} {vdd/2} {f0+0.25n} {vdd/4} {f0+0.5n} 0
+ {f0+0.75n} 0 {f0+1n} 0 {f0+1.25n} 0 {f0+1.5n} 0 {f0+1.75n} 0 {f0+2n} 0 {f0+2.25n} 0 {f0+2.5n} 0
+ {f0+2.75n} 0 {f0+3n} 0 {f0+3.25n} 0 {f0+3.5n} 0 {f0+3.75n} 0 {f0+4n} 0 {f0+4.25n} 0 {f0+4.5n} 0
+ {f0+4.75n} 0 {f0+5n} 0 {f0+5.25n} 0 {f0+5.5n} 0 {f0+5.75n} 0 {f0+6n} 0 {f0+6.25n} 0 {f0+6.5n} 0
+ {f0+6.75n} 0 {f0+7n} 0 {f0+7.25n} 0 {f0+7.5n} 0 {f0+7.75n} 0 {f0+8n} 0 {f0+8.25n} 0 {f0+8.5n} 0
+ {r1-0.5n} 0 {r1-0.25n} {vdd/4} {r1} {vdd/2} {r1+0.25n} {3*vdd/4} {r1+0.5n} {vdd}
+ {r1+0.75n} {vdd} {r1+1n} {vdd} {r1+1.25n} {vdd} {r1+1.5n} {vdd} {r1+1.75n} {vdd} {r1+2n} {vdd} {r1+2.25n} {vdd} {r1+2.5n} {vdd}
+ {r1+2.75n} {vdd} {r1+3n} {vdd} {r1+3.25n} {vdd} {r1+3.5n} {vdd} {r1+3.75n} {vdd} {r1+4n} {vdd} {r1+4.25n} {vdd} {r1+4.5n} {vdd}
+ {r1+4.75n} {vdd} {r1+5n} {vdd} {r1+5.25n} {vdd} {r1+5.5n} {vdd} {r1+5.75n} {vdd} {r1+6n} {vdd} {r1+6.25n} {vdd} {r1+6.5n} {vdd}
+ {r1+6.75n} {vdd} {r1+7n} {vdd} {r1+7.25n} {vdd} {r1+7.5n} {vdd} {r1+7.75n} {vdd} {r1+8n} {vdd} {r1+8.25n} {vdd} {r1+8.5n} {vdd}
+ {f1-0.5n} {vdd} {f1-0.25n} {3*vdd/4} {f1} {vdd/2} {f1+0.25n} {vdd/4} {f1+0.5n} 0
+ {f1+0.75n} 0 {f1+1n} 0 {f1+1.25n} 0 {f1+1.5n} 0 {f1+1.75n} 0 {f1+2n} 0 {f1+2.25n} 0 {f1+2.5n} 0
+ {f1+2.75n} 0 {f1+3n} 0 {f1+3.25n} 0 {f1+3.5n} 0 {f1+3.75n} 0 {f1+4n} 0 {f1+4.25n} 0 {f1+4.5n} 0
+ {f1+4.75n} 0 {f1+5n} 0 {f1+5.25n} 0 {f1+5.5n} 0 {f1+5.75n} 0 {f1+6n} 0 {f1+6.25n} 0 {f1+6.5n} 0
+ {f1+6.75n} 0 {f1+7n} 0 {f1+7.25n} 0 {f1+7.5n} 0 {f1+7.75n} 0 {f1+8n} 0 {f1+8.25n} 0 {f1+8.5n} 0
+ {r2-0.5n} 0 {r2-0.25n} {vdd/4} {r2} {vdd/2} {r2+0.25n} {3*vdd/4} {r2+0.5n} {vdd}
+ {r2+0.75n} {vdd} {r2+1n} {vdd} {r2+1.25n} {vdd} {r2+1.5n} {vdd} {r2+1.75n} {vdd} {r2+2n} {vdd} {r2+2.25n} {vdd} {r2+2.5n} {vdd}
+ {r2+2.75n} {vdd} {r2+3n} {vdd} {r2+3.25n} {vdd} {r2+3.5n} {vdd} {r2+3.75n} {vdd} {r2+4n} {vdd} {r2+4.25n} {vdd} {r2+4.5n} {vdd}
+ {r2+4.75n} {vdd} {r2+5n} {vdd} {r2+5.25n} {vdd} {r2+5.5n} {vdd} {r2+5.75n} {vdd} {r2+6n} {vdd} {r2+6.25n} {vdd} {r2+6.5n} {vdd}
+ {r2+6.75n} {vdd} {r2+7n} {vdd} {r2+7.25n} {vdd} {r2+7.5n} {vdd} {r2+7.75n} {vdd} {r2+8n} {vdd} {r2+8.25n} {vdd} {r2+8.5n} {vdd}
+ {f2-0.5n} {vdd} {f2-0.25n} {3*vdd/4} {f2} {vdd/2} {f2+0.25n} {vdd/4} {f2+0.5n} 0
+ {f2+0.75n} 0 {f2+1n} 0 {f2+1.25n} 0 {f2+1.5n} 0 {f2+1.75n} 0 {f2+2n} 0 {f2+2.25n} 0 {f2+2.5n} 0
+ {f2+2.75n} 0 {f2+3n} 0 {f2+3.25n} 0 {f2+3.5n} 0 {f2+3.75n} 0 {f2+4n} 0 {f2+4.25n} 0 {f2+4.5n} 0
+ {f2+4.75n} 0 {f2+5n} 0 {f2+5.25n} 0 {f2+5.5n} 0 {f2+5.75n} 0 {f2+6n} 0 {f2+6.25n} 0 {f2+6.5n} 0
+ {f2+6.75n} 0 {f2+7n} 0 {f2+7.25n} 0 {f2+7.5n} 0 {f2+7.75n} 0 {f2+8n} 0 {f2+8.25n} 0 {f2+8.5n} 0
+ {r3-0.5n} 0 {r3-0.25n} {vdd/4} {r3} {vdd/2} {r3+0.25n} {3*vdd/4} {r3+0.5n} {vdd}
+ {r3+0.75n} {vdd} {r3+1n} {vdd} {r3+1.25n} {vdd} {r3+1.5n} {vdd} {r3+1.75n} {vdd} {r3+2n} {vdd} {r3+2.25n} {vdd} {r3+2.5n} {vdd}
+ {r3+2.75n} {vdd} {r3+3n} {vdd} {r3+3.25n} {vdd} {r3+3.5n} {vdd} {r3+3.75n} {vdd} {r3+4n} {vdd} {r3+4.25n} {vdd} {r3+4.5n} {vdd}
+ {r3+4.75n} {vdd} {r3+5n} {vdd} {r3+5.25n} {vdd} {r3+5.5n} {vdd} {r3+5.75n} {vdd} {r3+6n} {vdd} {r3+6.25n} {vdd} {r3+6.5n} {vdd}
+ {r3+6.75n} {vdd} {r3+7n} {vdd} {r3+7.25n} {vdd} {r3+7.5n} {vdd} {r3+7.75n} {vdd} {r3+8n} {vdd} {r3+8.25n} {vdd} {r3+8.5n} {vdd}
+ {f3-0.5n} {vdd} {f3-0.25n} {3*vdd/4} {f3} {vdd/2} {f3+0.25n} {vdd/4} {f3+0.5n} 0
+ {f3+0.75n} 0 {f3+1n} 0 {f3+1.25n} 0 {f3+1.5n} 0 {f3+1.75n} 0 {f3+2n} 0 {f3+2.25n} 0 {f3+2.5n} 0
+ {f3+2.75n} 0 {f3+3n} 0 {f3+3.25n} 0 {f3+3.5n} 0 {f3+3.75n} 0 {f3+4n} 0 {f3+4.25n} 0 {f3+4.5n} 0
+ {f3+4.75n} 0 {f3+5n} 0 {f3+5.25n} 0 {f3+5.5n} 0 {f3+5.75n} 0 {f3+6n} 0 {f3+6.25n} 0 {f3+6.5n} 0
+ {f3+6.75n} 0 {f3+7n} 0 {f3+7.25n} 0 {f3+7.5n} 0 {f3+7.75n} 0 {f3+8n} 0 {f3+8.25n} 0 {f3+8.5n} 0
+ {r4-0.5n} 0 {r4-0.25n} {vdd/4} {r4} {vdd/2} {r4+0.25n} {3*vdd/4} {r4+0.5n} {vdd}
+ {r4+0.75n} {vdd} {r4+1n} {vdd} {r4+1.25n} {vdd} {r4+1.5n} {vdd} {r4+1.75n} {vdd} {r4+2n} {vdd} {r4+2.25n} {vdd} {r4+2.5n} {vdd}
+ {r4+2.75n} {vdd} {r4+3n} {vdd} {r4+3.25n} {vdd} {r4+3.5n} {vdd} {r4+3.75n} {vdd} {r4+4n} {vdd} {r4+4.25n} {vdd} {r4+4.5n} {vdd}
+ {r4+4.75n} {vdd} {r4+5n} {vdd} {r4+5.25n} {vdd} {r4+5.5n} {vdd} {r4+5.75n} {vdd} {r4+6n} {vdd} {r4+6.25n} {vdd} {r4+6.5n} {vdd}
+ {r4+6.75n} {vdd} {r4+7n} {vdd} {r4+7.25n} {vdd} {r4+7.5n} {vdd} {r4+7.75n} {vdd} {r4+8n} {vdd} {r4+8.25n} {vdd} {r4+8.5n} {vdd}
+ {f4-0.5n} {vdd} {f4-0.25n} {3*vdd/4} {f4} {vdd/2} {f4+0.25n} {vdd/4} {f4+0.5n} 0
+ {f4+0.75n} 0 {f4+1n} 0 {f4+1.25n} 0 {f4+1.5n} 0 {f4+1.75n} 0 {f4+2n} 0 {f4+2.25n} 0 {f4+2.5n} 0
+ {f4+2.75n} 0 {f4+3n} 0 {f4+3.25n} 0 {f4+3.5n} 0 {f4+3.75n} 0 {f4+4n} 0 {f4+4.25n} 0 {f4+4.5n} 0
+ {f4+4.75n} 0 {f4+5n} 0 {f4+5.25n} 0 {f4+5.5n} 0 {f4+5.75n} 0 {f4+6n} 0 {f4+6.25n} 0 {f4+6.5n} 0
+ {f4+6.75n} 0 {f4+7n} 0 {f4+7.25n} 0 {f4+7.5n} 0 {f4+7.75n} 0 {f4+8n} 0 {f4+8.25n} 0 {f4+8.5n} 0
+ {r5-0.5n} 0 {r5-0.25n} {vdd/4} {r5} {vdd/2} {r5+0.25n} {3*vdd/4} {r5+0.5n} {vdd}
+ {r5+0.75n} {vdd} {r5+1n} {vdd} {r5+1.25n} {vdd} {r5+1.5n} {vdd} {r5+1.75n} {vdd} {r5+2n} {vdd} {r5+2.25n} {vdd} {r5+2.5n} {vdd}
+ {r5+2.75n} {vdd} {r5+3n} {vdd} {r5+3.25n} {vdd} {r5+3.5n} {vdd} {r5+3.75n} {vdd} {r5+4n} {vdd} {r5+4.25n} {vdd} {r5+4.5n} {vdd}
+ {r5+4.75n} {vdd} {r5+5n} {vdd} {r5+5.25n} {vdd} {r5+5.5n} {vdd} {r5+5.75n} {vdd} {r5+6n} {vdd} {r5+6.25n} {vdd} {r5+6.5n} {vdd}
+ {r5+6.75n} {vdd} {r5+7n} {vdd} {r5+7.25n} {vdd} {r5+7.5n} {vdd} {r5+7.75n} {vdd} {r5+8n} {vdd} {r5+8.25n} {vdd} {r5+8.5n} {vdd}
+ {f5-0.5n} {vdd} {f5-0.25n} {3*vdd/4} {f5} {vdd/2} {f5+0.25n} {vdd/4} {f5+0.5n} 0
+ {f5+0.75n} 0 {f5+1n} 0 {f5+1.25n} 0 {f5+1.5n} 0 {f5+1.75n} 0 {f5+2n} 0 {f5+2.25n} 0 {f5+2.5n} 0
+ {f5+2.75n} 0 {f5+3n} 0 {f5+3.25n} 0 {f5+3.5n} 0 {f5+3.75n} 0 {f5+4n} 0 {f5+4.25n} 0 {f5+4.5n} 0
+ {f5+4.75n} 0 {f5+5n} 0 {f5+5.25n} 0 {f5+5.5n} 0 {f5+5.75n} 0 {f5+6n} 0 {f5+6.25n} 0 {f5+6.5n} 0
+ {f5+6.75n} 0 {f5+7n} 0 {f5+7.25n} 0 {f5+7.5n} 0 {f5+7.75n} 0 {f5+8n} 0 {f5+8.25n} 0 {f5+8.5n} 0
+ {r6-0.5n} 0 {r6-0.25n} {vdd/4} {r6} {vdd/2} {r6+0.25n} {3*vdd/4} {r6+0.5n} {vdd}
+ {r6+0.75n} {vdd} {r6+1n} {vdd} {r6+1.25n} {vdd} {r6+1.5n} {vdd} {r6+1.75n} {vdd} {r6+2n} {vdd} {r6+2.25n} {vdd} {r6+2.5n} {vdd}
+ {r6+2.75n} {vdd} {r6+3n} {vdd} {r6+3.25n} {vdd} {r6+3.5n} {vdd} {r6+3.75n} {vdd} {r6+4n} {vdd} {r6+4.25n} {vdd} {r6+4.5n} {vdd}
+ {r6+4.75n} {vdd} {r6+5n} {vdd} {r6+5.25n} {vdd} {r6+5.5n} {vdd} {r6+5.75n} {vdd} {r6+6n} {vdd} {r6+6.25n} {vdd} {r6+6.5n} {vdd}
+ {r6+6.75n} {vdd} {r6+7n} {vdd} {r6+7.25n} {vdd} {r6+7.5n} {vdd} {r6+7.75n} {vdd} {r6+8n} {vdd} {r6+8.25n} {vdd} {r6+8.5n} {vdd}
+ {f6-0.5n} {vdd} {f6-0.25n} {3*vdd/4} {f6} {vdd/2} {f6+0.25n} {vdd/4} {f6+0.5n} 0
+ {f6+0.75n} 0 {f6+1n} 0 {f6+1.25n} 0 {f6+1.5n} 0 {f6+1.75n} 0 {f6+2n} 0 {f6+2.25n} 0 {f6+2.5n} 0
+ {f6+2.75n} 0 {f6+3n} 0 {f6+3.25n} 0 {f6+3.5n} 0 {f6+3.75n} 0 {f6+4n} 0 {f6+4.25n} 0 {f6+4.5n} 0
+ {f6+4.75n} 0 {f6+5n} 0 {f6+5.25n} 0 {f6+5.5n} 0 {f6+5.75n} 0 {f6+6n} 0 {f6+6.25n} 0 {f6+6.5n} 0
+ {f6+6.75n} 0 {f6+7n} 0 {f6+7.25n} 0 {f6+7.5n} 0 {f6+7.75n} 0 {f6+8n} 0 {f6+8.25n} 0 {f6+8.5n} 0
+ {r7-0.5n} 0 {r7-0.25n} {vdd/4} {r7} {vdd/2} {r7+0.25n} {3*vdd/4} {r7+0.5n} {vdd}
+ {r7+0.75n} {vdd} {r7+1n} {vdd} {r7+1.25n} {vdd} {r7+1.5n} {vdd} {r7+1.75n} {vdd} {r7+2n} {vdd} {r7+2.25n} {vdd} {r7+2.5n} {vdd}
+ {r7+2.75n} {vdd} {r7+3n} {vdd} {r7+3.25n} {vdd} {r7+3.5n} {vdd} {r7+3.75n} {vdd} {r7+4n} {vdd} {r7+4.25n} {vdd} {r7+4.5n} {vdd}
+ {r7+4.75n} {vdd} {r7+5n} {vdd} {r7+5.25n} {vdd} {r7+5.5n} {vdd} {r7+5.75n} {vdd} {r7+6n} {vdd} {r7+6.25n} {vdd} {r7+6.5n} {vdd}
+ {r7+6.75n} {vdd} {r7+7n} {vdd} {r7+7.25n} {vdd} {r7+7.5n} {vdd} {r7+7.75n} {vdd} {r7+8n} {vdd} {r7+8.25n} {vdd} {r7+8.5n} {vdd})
RCLK sclk clk 50

* decision and reset through standard-cell drivers
VY   sy 0 pwl(0 0
+ {ty} 0 {ty+0.25n} {vdd/4} {ty+0.5n} {vdd/2} {ty+0.75n} {3*vdd/4} {ty+1n} {vdd} {ty+1.25n} {vdd} {ty+1.5n} {vdd} {ty+1.75n} {vdd}
+ {ty+2n} {vdd} {ty+2.25n} {vdd} {ty+2.5n} {vdd} {ty+2.75n} {vdd} {ty+3n} {vdd} {ty+3.25n} {vdd} {ty+3.5n} {vdd} {ty+3.75n} {vdd}
+ {ty+4n} {vdd} {ty+4.25n} {vdd} {ty+4.5n} {vdd} {ty+4.75n} {vdd} {ty+5n} {vdd} {ty+5.25n} {vdd} {ty+5.5n} {vdd} {ty+5.75n} {vdd}
+ {ty+6n} {vdd} {ty+6.25n} {vdd} {ty+6.5n} {vdd} {ty+6.75n} {vdd} {ty+7n} {vdd} {ty+7.25n} {vdd} {ty+7.5n} {vdd} {ty+7.75n} {vdd}
+ {ty+8n} {vdd} {ty+8.25n} {vdd} {ty+8.5n} {vdd} {ty+8.75n} {vdd} {ty+9n} {vdd})
RY   sy yd 50
XBY  y yd vdda 0 sg13g2_buf_2
XIY  yb y vdda 0 sg13g2_inv_1
VRST srst 0 pwl(0 0 20n {vdd}
+ {trst} {vdd} {trst+0.25n} {3*vdd/4} {trst+0.5n} {vdd/2} {trst+0.75n} {vdd/4} {trst+1n} 0 {trst+1.25n} 0 {trst+1.5n} 0 {trst+1.75n} 0
+ {trst+2n} 0 {trst+2.25n} 0 {trst+2.5n} 0 {trst+2.75n} 0 {trst+3n} 0 {trst+3.25n} 0 {trst+3.5n} 0 {trst+3.75n} 0
+ {trst+4n} 0 {trst+4.25n} 0 {trst+4.5n} 0 {trst+4.75n} 0 {trst+5n} 0 {trst+5.25n} 0 {trst+5.5n} 0 {trst+5.75n} 0
+ {trst+6n} 0 {trst+6.25n} 0 {trst+6.5n} 0 {trst+6.75n} 0 {trst+7n} 0 {trst+7.25n} 0 {trst+7.5n} 0 {trst+7.75n} 0
+ {trst+8n} 0 {trst+8.25n} 0 {trst+8.5n} 0 {trst+8.75n} 0 {trst+9n} 0)
RRST srst rstd 50
XBR  rst rstd vdda 0 sg13g2_buf_1

* bias, clocks, integrator under test and its load
XBIAS vdda 0 pd ib1 ib2 vcmi pumod_bias
XCLK  vdda 0 pd rst clk y yb p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb
+ cis cix cos cox pumod_clkgen
XINT1 vdda 0 pd rst ib1 vcmi vinp vinn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb cis cix cos cox outp outn pumod_int
XINT2 vdda 0 pd rst ib2 vcmi outp outn vrefp vrefn
+ p1 p1b p1d p1db p2 p2b d2p d2pb d2n d2nb vdda 0 vdda 0 out2p out2n pumod_int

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
XWCS cis  0 cparasitic c=15f
XWCX cix  0 cparasitic c=15f
XWOS cos  0 cparasitic c=15f
XWOX cox  0 cparasitic c=15f
XW1P outp 0 cparasitic c=10f
XW1N outn 0 cparasitic c=10f
XWVC vcmi 0 cparasitic c=20f
XWB1 ib1  0 cparasitic c=10f
XWB2 ib2  0 cparasitic c=10f

* 1 ns maximum step away from the corners; gear with reltol 1e-4 (kit notes)
.options method=gear reltol=1e-4
.control
save v(clk) v(p2) v(outp) v(outn)
tran 0.1n 4.68u 0 1n uic
write settle.raw v(clk) v(p2) v(outp) v(outn)
.endc
.end
