*-------------------------------------------------------------------------------
* pumod_clkgen.spice  two-phase non-overlapping clock generator
*-------------------------------------------------------------------------------
.subckt pumod_clkgen VDDA VSS PD RST CLK Y YB P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB
+ CIS CIX COS COX

* power-down enable
* The cells sit on VDDA. A PD-switched header rail for the cells that are low
* in sleep saved about 0.45 uA at ff 125 C, but the modulator's transients
* failed to converge at clock edges with it; the output NANDs still hold every
* phase inactive in power-down.
XPDB  pdb    PD                   VDDA VSS sg13g2_inv_1

* clock input
XIN1  clkb   CLK                  VDDA VSS sg13g2_inv_1         $ one load on the CLK line
XIN2  clki   clkb                 VDDA VSS sg13g2_inv_1

* phase 1, after D2P and D2N fall
XF1A  dany   D2P    D2N           VDDA VSS sg13g2_or2_1
XF1B  dfb1   dany                 VDDA VSS sg13g2_dlygate4sd3_1 $ gap >= 1 ns at ff, 1.26 V, -40 C
XF1C  dfb2   dfb1                 VDDA VSS sg13g2_dlygate4sd3_1
XF1D  dfb3   dfb2                 VDDA VSS sg13g2_dlygate4sd3_1
XF1E  dfb    dfb3                 VDDA VSS sg13g2_dlygate4sd1_1
XNR1  ph1    clkb   dfb           VDDA VSS sg13g2_nor2_1
XD1A  ph1x   ph1                  VDDA VSS sg13g2_dlygate4sd3_1 $ P1D 1.2 ns late at ff
XD1B  ph1y   ph1x                 VDDA VSS sg13g2_dlygate4sd3_1
XD1C  ph1z   ph1y                 VDDA VSS sg13g2_dlygate4sd3_1
XD1D  ph1d   ph1z                 VDDA VSS sg13g2_dlygate4sd1_1

* phase 2, after P1D falls
XF2A  pfb1   P1D                  VDDA VSS sg13g2_dlygate4sd3_1 $ gap >= 1 ns at ff, 1.26 V, -40 C
XF2B  pfb2   pfb1                 VDDA VSS sg13g2_dlygate4sd3_1
XF2C  pfb3   pfb2                 VDDA VSS sg13g2_dlygate4sd3_1
XF2D  pfb    pfb3                 VDDA VSS sg13g2_dlygate4sd1_1
XNR2  ph2    clki   pfb           VDDA VSS sg13g2_nor2_1
XD2A  ph2x   ph2                  VDDA VSS sg13g2_dlygate4sd3_1 $ P2D 1.1 ns late at ff
XD2B  ph2y   ph2x                 VDDA VSS sg13g2_dlygate4sd3_1
XD2C  ph2z   ph2y                 VDDA VSS sg13g2_dlygate4sd3_1
XD2D  ph2d   ph2z                 VDDA VSS sg13g2_dlygate4sd2_1 $ longer: and gate follows

* DAC phase gating
XAG1  dp     ph2d   Y             VDDA VSS sg13g2_and2_1
XAG2  dn     ph2d   YB            VDDA VSS sg13g2_and2_1

* chopper phases
* The chop state toggles in the window from P1's fall to P1D's fall, taken
* from the output ports so that no chop edge can lead P1. Inside it the input
* chopper's gates are both low and the output chopper's both high; the
* flip-flop toggles while they are held, and the new state appears when P1D
* falls, before the F2 chain lets P2 rise. PD or RST clears the flip-flop and
* blocks the window, so the chopper stays straight (Q low) with no pulse.
XCEN  chen   RST    pdb           VDDA VSS sg13g2_nor2b_1       $ reset and window enable; pdb is routed here, PD is not
XCWB  chwb   P1     P1D    chen   VDDA VSS sg13g2_nand3b_1      $ low from P1's fall to P1D's fall
XCWN  chw    chwb                 VDDA VSS sg13g2_inv_1         $ opens the window before the flip-flop moves
XCFF  chq    chqn   chw    chqn   chen   VDDA VSS sg13g2_dfrbp_1 $ toggle; 72 nA of the chop logic's 0.19 uA in sleep at ff 125 C
XCIS  CIS    chwb   chqn          VDDA VSS sg13g2_and2_1        $ 80 to 100 fF with the integrator's drawn routes
XCIX  CIX    chwb   chq           VDDA VSS sg13g2_and2_1
XCOS  COS    chw    chqn          VDDA VSS sg13g2_or2_1         $ 100 to 120 fF, so no stacked output stage
XCOX  COX    chw    chq           VDDA VSS sg13g2_or2_1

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
