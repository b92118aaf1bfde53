*-------------------------------------------------------------------------------
* pumod_clkgen.spice  two-phase non-overlapping clock generator
*-------------------------------------------------------------------------------
.subckt pumod_clkgen VDDA VSS PD CLK Y YB P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB

* power-down enable
* The cells sit on VDDA. A PD-switched header rail for the cells that are low
* in sleep saved about 0.45 uA at ff 125 C, but the modulator's transients
* failed to converge at clock edges with it; the output NANDs still hold every
* phase inactive in power-down.
XPDB  pdb    PD                   VDDA VSS sg13g2_inv_1

* clock input
XIN1  clkb   CLK                  VDDA VSS sg13g2_inv_1         $ one load on the CLK line
XIN2  clki   clkb                 VDDA VSS sg13g2_inv_1

* Delay stages
* Each delay is an RC stage: the kit's rppd poly resistor (w 0.5u, l 40u, drawn
* as two 20u segments, about 21 kOhm) into a cap_cmim (5.5u x 5.5u, about 50 fF;
* D2 6u x 6u), then two inv_1 that restore the edge. A stage replaces a chain of
* four dlygate4sd cells (sd3 + sd3 + sd3 + sd1/sd2, 32 transistors) with 4
* transistors, for fewer simulated devices in every whole-circuit run (review
* finding R18): 128 PSP instances in the extraction instead of 240.
* Why RC: its delay follows the resistor and capacitor corners (rppd 234 to
* 286 Ohm/sq, cap_cmim +-10 %, rppd 170 ppm/K), not the MOS corners, which
* move a dlygate chain about 2x from ff to ss. So the non-overlap gap, least at
* ff -40 C, and the dead time, greatest at ss, move apart less: in a block
* bench of one stage driven by a nor2_1, the 5.5u stage takes 0.77 ns at ff
* -40 C (res/cap bcs) and 1.33 ns at ss -40 C, 1.24 ns at ss 125 C (wcs), 1.74x,
* against 0.87, 1.43 and 1.76 ns (2.03x) for the dlygate chain.
* Sizes: C sets the gap at ff -40 C (at least 1 ns, clkgap bench) and the dead
* time at ss (at most 8 ns); 6u x 6u in every stage gave a dead time of 7.03 ns
* at ss -40 C (and its run at ff -40 C stopped, design notes K8), 5.5u x 5.5u
* 6.44 ns with a gap of 1.35 ns at ff -40 C. D2 keeps 6u x 6u so that D2P and
* D2N fall at least 1 ns after P2 at ff (5.5u: 0.95 ns at ff -40 C, K9). As
* drawn, clkgap bench: gap 1.37 ns at ff -40 C (dlygate chains: 1.36 ns), dead
* time 6.62 ns at ss -40 C and 6.33 ns at ss 125 C (dlygate chains: 5.91 and
* 7.04 ns).
* The first inverter of a stage sees the RC node's slow edge (about 1 ns): it
* draws crowbar current for a few hundred ps an edge, a few fC, and none at
* rest. Resistor and MIM leak nothing, so the sleep current falls by the
* sixteen dlygate cells' leakage less that of the eight inv_1 (block bench of
* the schematic in power-down, ff 125 C, CLK high: 0.41 uA against 0.97 uA).

* phase 1, after D2P and D2N fall
XF1A  dany   D2P    D2N           VDDA VSS sg13g2_or2_1
XF1R  dany   f1r    VSS           rppd w=0.5u l=40u             $ gap >= 1 ns at ff, 1.26 V, -40 C
XF1C  f1r    VSS                  cap_cmim w=5.5u l=5.5u
XF1D  f1m    f1r                  VDDA VSS sg13g2_inv_1         $ slow input, crowbar for short
XF1E  dfb    f1m                  VDDA VSS sg13g2_inv_1
XNR1  ph1    clkb   dfb           VDDA VSS sg13g2_nor2_1
XD1R  ph1    d1r    VSS           rppd w=0.5u l=40u             $ P1D falls 0.98 ns after P1 at ff -40 C
XD1C  d1r    VSS                  cap_cmim w=5.5u l=5.5u
XD1D  d1m    d1r                  VDDA VSS sg13g2_inv_1
XD1E  ph1d   d1m                  VDDA VSS sg13g2_inv_1

* phase 2, after P1D falls
XF2R  P1D    f2r    VSS           rppd w=0.5u l=40u             $ gap >= 1 ns at ff, 1.26 V, -40 C
XF2C  f2r    VSS                  cap_cmim w=5.5u l=5.5u
XF2D  f2m    f2r                  VDDA VSS sg13g2_inv_1
XF2E  pfb    f2m                  VDDA VSS sg13g2_inv_1
XNR2  ph2    clki   pfb           VDDA VSS sg13g2_nor2_1
XD2R  ph2    d2r    VSS           rppd w=0.5u l=40u             $ D2P falls 1.09 ns after P2 at ff -40 C
XD2C  d2r    VSS                  cap_cmim w=6u l=6u
XD2D  d2m    d2r                  VDDA VSS sg13g2_inv_1
XD2E  ph2d   d2m                  VDDA VSS sg13g2_inv_1         $ drives both and gates

* DAC phase gating
XAG1  dp     ph2d   Y             VDDA VSS sg13g2_and2_1
XAG2  dn     ph2d   YB            VDDA VSS sg13g2_and2_1

* output stages
* A complement is one stage ahead of its true output, so the true output
* carries the last turn-off edge that the other phase waits for.
XP1C  P1B    ph1    pdb           VDDA VSS sg13g2_nand2_2       $ high in sleep, stacked off
XP1A  p1n    ph1    pdb           VDDA VSS sg13g2_nand2_1
XP1O  P1     p1n                  VDDA VSS sg13g2_inv_2         $ 120 fF in 0.9 ns at ss
XQ1C  P1DB   ph1d   pdb           VDDA VSS sg13g2_nand2_2
XQ1A  p1dn   ph1d   pdb           VDDA VSS sg13g2_nand2_1
XQ1O  P1D    p1dn                 VDDA VSS sg13g2_inv_2
XP2C  P2B    ph2    pdb           VDDA VSS sg13g2_nand2_2
XP2A  p2n    ph2    pdb           VDDA VSS sg13g2_nand2_1
XP2O  P2     p2n                  VDDA VSS sg13g2_inv_2
XDPC  D2PB   dp     pdb           VDDA VSS sg13g2_nand2_2
XDPA  dpn    dp     pdb           VDDA VSS sg13g2_nand2_1
XDPO  D2P    dpn                  VDDA VSS sg13g2_inv_2
XDNC  D2NB   dn     pdb           VDDA VSS sg13g2_nand2_2
XDNA  dnn    dn     pdb           VDDA VSS sg13g2_nand2_1
XDNO  D2N    dnn                  VDDA VSS sg13g2_inv_2

* The cell is drawn (layout/pumod_clkgen.py): its wire loads come from the
* extraction. The phase outputs' routes to both integrators (about 20 fF each)
* are the level above's: cells/pumod.spice carries them.
.ends pumod_clkgen
