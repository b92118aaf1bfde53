stab: pumod_ota loop gain in both phases of each integrator, Tian probes
*-------------------------------------------------------------------------------
* stab.sp  OTA and CMFB loop stability in both phases
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Fixtures
*-------------------------------------------------------------------------------
* One OTA in its integrator, split at the CMFB control node so that a probe can
* go between the sense network (CMC) and the gates it drives (CMG). The loop is
* broken outside between the OTA outputs (OP, ON) and the feedback side (FP, FN).
* Phase by static gate levels: E1/E1B = P1 and P1B, E2/E2B = P2 and P2B, GB is
* the gate of the next stage's bootstrapped sampling switch while it tracks.
* Both choppers stand in the loop. The first OTA's chopper is run in each of its
* two states (straight: CIS, COS high; crossed: CIX, COX high), in both phases;
* the second OTA's chopper is tied straight, as in the modulator.
* Nodes that only capacitors or off switches touch get a 1 GH path for the
* operating point.

* First integrator: Cs1 at the input in P2, Cs2 of the second integrator at the
* output in P1
.subckt stab_int1 VDDA VSS PD IB VCMI VREFP VREFN CM06 E1 E1B E2 E2B GB
+ XP XN OP ON FP FN CMC CMG CIS CIX COS COX
XC    VDDA VSS PD PDB IB XP XN OP ON CMG VBPN CIS CIX COS COX pumod_ota_core
XF    VDDA VSS PD OP ON CMC VBPN E1 E1B E2 E2B VREFP VREFN pumod_ota_cmfb
* wiring inside the drawn OTA at the nodes this fixture reaches, from its
* extraction (CMC about 55 fF, each output about 47 fF); its inner nodes carry none
XWC   CMC  VSS cparasitic c=28f
XWG   CMG  VSS cparasitic c=27f
XWOP  OP   VSS cparasitic c=47f
XWON  ON   VSS cparasitic c=47f
* Ci, 2 pF
XCIP  XP   FN  cap_cmim w=36.5u l=36.5u
XCIN  XN   FP  cap_cmim w=36.5u l=36.5u
* Cs1 with its OTA-side and reference switches
XM2P  GP   E2  XP    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM2N  GN   E2  XN    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM1P  GP   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM1N  GN   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCSP  GP   AP  cap_cmim w=25.8u l=25.8u
XCSN  GN   AN  cap_cmim w=25.8u l=25.8u
XM3P  AP   E2B VREFP VDDA sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XM4N  AN   E2  VREFN VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* Cs2 through the bootstrapped switch, bottom plate to VCMI
XMBP  SP   GB  FP    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBN  SN   GB  FN    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCS2P BP   SP  cap_cmim w=25.8u l=25.8u
XCS2N BN   SN  cap_cmim w=25.8u l=25.8u
XMDP  BP   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMDN  BN   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* wiring: inputs, plates, 15 fF in the integrator and 50 fF to the next one
XWXP  XP   VSS cparasitic c=8f
XWXN  XN   VSS cparasitic c=8f
XWGP  GP   VSS cparasitic c=6f
XWGN  GN   VSS cparasitic c=6f
XWFP  FP   VSS cparasitic c=65f
XWFN  FN   VSS cparasitic c=65f
* operating point
LXP   XP   VCMI 1G
LXN   XN   VCMI 1G
LCM   CMC  VBPN 1G
LAP   AP   VREFP 1G
LAN   AN   VREFN 1G
LSP   SP   CM06 1G
LSN   SN   CM06 1G
LBP   BP   VCMI 1G
LBN   BN   VCMI 1G
.ends stab_int1

* Second integrator: Cs2 at the input in P2, the comparator at the output
.subckt stab_int2 VDDA VSS PD IB VCMI VREFP VREFN CM06 E1 E1B E2 E2B
+ XP XN OP ON FP FN CMC CMG
XC    VDDA VSS PD PDB IB XP XN OP ON CMG VBPN VDDA VSS VDDA VSS pumod_ota_core
XF    VDDA VSS PD OP ON CMC VBPN E1 E1B E2 E2B VREFP VREFN pumod_ota_cmfb
* wiring inside the drawn OTA at the nodes this fixture reaches, from its
* extraction (CMC about 55 fF, each output about 47 fF); its inner nodes carry none
XWC   CMC  VSS cparasitic c=28f
XWG   CMG  VSS cparasitic c=27f
XWOP  OP   VSS cparasitic c=47f
XWON  ON   VSS cparasitic c=47f
XCIP  XP   FN  cap_cmim w=36.5u l=36.5u
XCIN  XN   FP  cap_cmim w=36.5u l=36.5u
XM2P  GP   E2  XP    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM2N  GN   E2  XN    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM1P  GP   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM1N  GN   E1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCSP  GP   AP  cap_cmim w=25.8u l=25.8u
XCSN  GN   AN  cap_cmim w=25.8u l=25.8u
XM3P  AP   E2B VREFP VDDA sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XM4N  AN   E2  VREFN VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* comparator input 20 fF, wiring
XWXP  XP   VSS cparasitic c=8f
XWXN  XN   VSS cparasitic c=8f
XWGP  GP   VSS cparasitic c=6f
XWGN  GN   VSS cparasitic c=6f
XWFP  FP   VSS cparasitic c=35f
XWFN  FN   VSS cparasitic c=35f
LXP   XP   VCMI 1G
LXN   XN   VCMI 1G
LCM   CMC  VBPN 1G
LAP   AP   VREFP 1G
LAN   AN   VREFN 1G
.ends stab_int2


* Whole OTA, open loop, for the gain with the outputs swung: inputs driven
* through 1 F, Ci and Cs1 as in P2
.subckt stab_swing VDDA VSS PD IB VCMI VREFP VREFN E1 E1B E2 E2B XP XN OP ON
+ CIS CIX COS COX
XO    VDDA VSS PD IB XP XN OP ON E1 E1B E2 E2B VREFP VREFN CIS CIX COS COX pumod_ota
XCIP  XP   ON  cap_cmim w=36.5u l=36.5u
XCIN  XN   OP  cap_cmim w=36.5u l=36.5u
XM2P  GP   E2  XP    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM2N  GN   E2  XN    VSS  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCSP  GP   AP  cap_cmim w=25.8u l=25.8u
XCSN  GN   AN  cap_cmim w=25.8u l=25.8u
XM3P  AP   E2B VREFP VDDA sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
XM4N  AN   E2  VREFN VSS  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
* 50 fF to the next stage and about 47 fF inside the drawn OTA
XWFP  OP   VSS cparasitic c=100f
XWFN  ON   VSS cparasitic c=100f
LXP   XP   VCMI 1G
LXN   XN   VCMI 1G
LCM   XO.CMC XO.VBPN 1G
.ends stab_swing

*-------------------------------------------------------------------------------
* Supplies, references, bias
*-------------------------------------------------------------------------------
VDD   VDDA 0 {vdd}
VPD   PDS  0 0
RPD   PDS  PD 50
VRP   RPS  0 0.85
VRN   RNS  0 0.35
* measuring levels: output common mode, bootstrapped gate, swung outputs
BCM   CM06 0 V = 0.5*(v(RPS) + v(RNS))
VGB   GB   0 {0.6 + 0.86*vdd}
VHI   OHI  0 {0.6 + 0.3}
VLO   OLO  0 {0.6 - 0.3}

XB1   VDDA 0 PD IB1A IB2A VCMIA pumod_bias
XB2   VDDA 0 PD IB1B IB2B VCMIB pumod_bias
XB3   VDDA 0 PD IB1C IB2C VCMIC pumod_bias
XB4   VDDA 0 PD IB1D IB2D VCMID pumod_bias
XB5   VDDA 0 PD IB1E IB2E VCMIE pumod_bias

*-------------------------------------------------------------------------------
* Loops: first and second integrator, in P1 (hold) and P2 (integrate)
*-------------------------------------------------------------------------------
.param mdv=0 mdi=0 mcv=0 mci=0

* int1, P1
RP11  RPS  RP11N 100
RN11  RNS  RN11N 100
X11   VDDA 0 PD IB1A VCMIA RP11N RN11N CM06 VDDA 0 0 VDDA GB
+ X11P X11N O11P O11N F11P F11N C11 G11 VDDA 0 VDDA 0 stab_int1
* int1, P2
RP12  RPS  RP12N 100
RN12  RNS  RN12N 100
X12   VDDA 0 PD IB1B VCMIB RP12N RN12N CM06 0 VDDA VDDA 0 0
+ X12P X12N O12P O12N F12P F12N C12 G12 VDDA 0 VDDA 0 stab_int1
* int1 with its chopper crossed, P1
RP13  RPS  RP13N 100
RN13  RNS  RN13N 100
X13   VDDA 0 PD IB1D VCMID RP13N RN13N CM06 VDDA 0 0 VDDA GB
+ X13P X13N O13P O13N F13P F13N C13 G13 0 VDDA 0 VDDA stab_int1
* int1 with its chopper crossed, P2
RP14  RPS  RP14N 100
RN14  RNS  RN14N 100
X14   VDDA 0 PD IB2D VCMID RP14N RN14N CM06 0 VDDA VDDA 0 0
+ X14P X14N O14P O14N F14P F14N C14 G14 0 VDDA 0 VDDA stab_int1
* int2, P1
RP21  RPS  RP21N 100
RN21  RNS  RN21N 100
X21   VDDA 0 PD IB2A VCMIA RP21N RN21N CM06 VDDA 0 0 VDDA
+ X21P X21N O21P O21N F21P F21N C21 G21 stab_int2
* int2, P2
RP22  RPS  RP22N 100
RN22  RNS  RN22N 100
X22   VDDA 0 PD IB2B VCMIB RP22N RN22N CM06 0 VDDA VDDA 0
+ X22P X22N O22P O22N F22P F22N C22 G22 stab_int2

* Probes: differential at the outputs, common mode at the CMFB control node
VD11P O11P F11P DC 0 AC {mdv}
VD11N O11N F11N DC 0 AC {mdv} 180
ID11P 0 O11P DC 0 AC {mdi}
ID11N 0 O11N DC 0 AC {mdi} 180
VC11  C11  G11  DC 0 AC {mcv}
IC11  0    C11  DC 0 AC {mci}
VD12P O12P F12P DC 0 AC {mdv}
VD12N O12N F12N DC 0 AC {mdv} 180
ID12P 0 O12P DC 0 AC {mdi}
ID12N 0 O12N DC 0 AC {mdi} 180
VC12  C12  G12  DC 0 AC {mcv}
IC12  0    C12  DC 0 AC {mci}
VD13P O13P F13P DC 0 AC {mdv}
VD13N O13N F13N DC 0 AC {mdv} 180
ID13P 0 O13P DC 0 AC {mdi}
ID13N 0 O13N DC 0 AC {mdi} 180
VC13  C13  G13  DC 0 AC {mcv}
IC13  0    C13  DC 0 AC {mci}
VD14P O14P F14P DC 0 AC {mdv}
VD14N O14N F14N DC 0 AC {mdv} 180
ID14P 0 O14P DC 0 AC {mdi}
ID14N 0 O14N DC 0 AC {mdi} 180
VC14  C14  G14  DC 0 AC {mcv}
IC14  0    C14  DC 0 AC {mci}
VD21P O21P F21P DC 0 AC {mdv}
VD21N O21N F21N DC 0 AC {mdv} 180
ID21P 0 O21P DC 0 AC {mdi}
ID21N 0 O21N DC 0 AC {mdi} 180
VC21  C21  G21  DC 0 AC {mcv}
IC21  0    C21  DC 0 AC {mci}
VD22P O22P F22P DC 0 AC {mdv}
VD22N O22N F22N DC 0 AC {mdv} 180
ID22P 0 O22P DC 0 AC {mdi}
ID22N 0 O22N DC 0 AC {mdi} 180
VC22  C22  G22  DC 0 AC {mcv}
IC22  0    C22  DC 0 AC {mci}

* Output common mode for the operating point
LO11P O11P CM06 1G
LO11N O11N CM06 1G
LO12P O12P CM06 1G
LO12N O12N CM06 1G
LO13P O13P CM06 1G
LO13N O13N CM06 1G
LO14P O14P CM06 1G
LO14N O14N CM06 1G
LO21P O21P CM06 1G
LO21N O21N CM06 1G
LO22P O22P CM06 1G
LO22N O22N CM06 1G

*-------------------------------------------------------------------------------
* Open-loop gain with the outputs 0.3 V off the common mode (int1 load, P2)
*-------------------------------------------------------------------------------
RPS1  RPS  RPS1N 100
RNS1  RNS  RNS1N 100
XS1   VDDA 0 PD IB1C VCMIC RPS1N RNS1N 0 VDDA VDDA 0 XS1P XS1N OS1P OS1N
+ VDDA 0 VDDA 0 stab_swing
LS1P  OS1P OHI 1G
LS1N  OS1N OLO 1G
VS1   DS1 0 DC 0 AC 1
CS1P  DS1  XS1P 1
VS1N  DS1N 0 DC 0 AC 1 180
CS1N  DS1N XS1N 1
* the same with the sides swapped
RPS2  RPS  RPS2N 100
RNS2  RNS  RNS2N 100
XS2   VDDA 0 PD IB2C VCMIC RPS2N RNS2N 0 VDDA VDDA 0 XS2P XS2N OS2P OS2N
+ VDDA 0 VDDA 0 stab_swing
LS2P  OS2P OLO 1G
LS2N  OS2N OHI 1G
CS2P  DS1  XS2P 1
CS2N  DS1N XS2N 1
* both again with the chopper crossed
RPS3  RPS  RPS3N 100
RNS3  RNS  RNS3N 100
XS3   VDDA 0 PD IB1E VCMIE RPS3N RNS3N 0 VDDA VDDA 0 XS3P XS3N OS3P OS3N
+ 0 VDDA 0 VDDA stab_swing
LS3P  OS3P OHI 1G
LS3N  OS3N OLO 1G
CS3P  DS1  XS3P 1
CS3N  DS1N XS3N 1
RPS4  RPS  RPS4N 100
RNS4  RNS  RNS4N 100
XS4   VDDA 0 PD IB2E VCMIE RPS4N RNS4N 0 VDDA VDDA 0 XS4P XS4N OS4P OS4N
+ 0 VDDA 0 VDDA stab_swing
LS4P  OS4P OLO 1G
LS4N  OS4N OHI 1G
CS4P  DS1  XS4P 1
CS4N  DS1N XS4N 1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(o11p) v(o11n) v(x11p) v(x11n) v(c11) i(vd11p) i(vd11n) i(vc11)
save v(o12p) v(o12n) v(x12p) v(x12n) v(c12) i(vd12p) i(vd12n) i(vc12)
save v(o13p) v(o13n) v(x13p) v(x13n) v(c13) i(vd13p) i(vd13n) i(vc13)
save v(o14p) v(o14n) v(x14p) v(x14n) v(c14) i(vd14p) i(vd14n) i(vc14)
save v(o21p) v(o21n) v(x21p) v(x21n) v(c21) i(vd21p) i(vd21n) i(vc21)
save v(o22p) v(o22n) v(x22p) v(x22n) v(c22) i(vd22p) i(vd22n) i(vc22)
save v(os1p) v(os1n) v(xs1p) v(xs1n) v(os2p) v(os2n) v(xs2p) v(xs2n)
save v(os3p) v(os3n) v(xs3p) v(xs3n) v(os4p) v(os4n) v(xs4p) v(xs4n)

* DM voltage, DM current, CM voltage, CM current
alterparam mdv=1
reset
ac dec 20 100 3g
let dv11 = (v(o11p) - v(o11n))/2
let di11 = (i(vd11p) - i(vd11n))/2
let dv12 = (v(o12p) - v(o12n))/2
let dv13 = (v(o13p) - v(o13n))/2
let dv14 = (v(o14p) - v(o14n))/2
let di12 = (i(vd12p) - i(vd12n))/2
let di13 = (i(vd13p) - i(vd13n))/2
let di14 = (i(vd14p) - i(vd14n))/2
let dv21 = (v(o21p) - v(o21n))/2
let di21 = (i(vd21p) - i(vd21n))/2
let dv22 = (v(o22p) - v(o22n))/2
let di22 = (i(vd22p) - i(vd22n))/2
let a11 = (v(o11p) - v(o11n))/(v(x11p) - v(x11n))
let a12 = (v(o12p) - v(o12n))/(v(x12p) - v(x12n))
let a13 = (v(o13p) - v(o13n))/(v(x13p) - v(x13n))
let a14 = (v(o14p) - v(o14n))/(v(x14p) - v(x14n))
let a21 = (v(o21p) - v(o21n))/(v(x21p) - v(x21n))
let a22 = (v(o22p) - v(o22n))/(v(x22p) - v(x22n))
let as1 = (v(os1p) - v(os1n))/(v(xs1p) - v(xs1n))
let as2 = (v(os2p) - v(os2n))/(v(xs2p) - v(xs2n))
let as3 = (v(os3p) - v(os3n))/(v(xs3p) - v(xs3n))
let as4 = (v(os4p) - v(os4n))/(v(xs4p) - v(xs4n))
let f = frequency
alterparam mdv=0
alterparam mdi=1
reset
ac dec 20 100 3g
let ev11 = (v(o11p) - v(o11n))/2
let ei11 = (i(vd11p) - i(vd11n))/2
let ev12 = (v(o12p) - v(o12n))/2
let ev13 = (v(o13p) - v(o13n))/2
let ev14 = (v(o14p) - v(o14n))/2
let ei12 = (i(vd12p) - i(vd12n))/2
let ei13 = (i(vd13p) - i(vd13n))/2
let ei14 = (i(vd14p) - i(vd14n))/2
let ev21 = (v(o21p) - v(o21n))/2
let ei21 = (i(vd21p) - i(vd21n))/2
let ev22 = (v(o22p) - v(o22n))/2
let ei22 = (i(vd22p) - i(vd22n))/2
alterparam mdi=0
alterparam mcv=1
reset
ac dec 20 100 3g
let cv11 = v(c11)
let ci11 = i(vc11)
let cv12 = v(c12)
let cv13 = v(c13)
let cv14 = v(c14)
let ci12 = i(vc12)
let ci13 = i(vc13)
let ci14 = i(vc14)
let cv21 = v(c21)
let ci21 = i(vc21)
let cv22 = v(c22)
let ci22 = i(vc22)
alterparam mcv=0
alterparam mci=1
reset
ac dec 20 100 3g
let cw11 = v(c11)
let cj11 = i(vc11)
let cw12 = v(c12)
let cw13 = v(c13)
let cw14 = v(c14)
let cj12 = i(vc12)
let cj13 = i(vc13)
let cj14 = i(vc14)
let cw21 = v(c21)
let cj21 = i(vc21)
let cw22 = v(c22)
let cj22 = i(vc22)

* Tian: T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2))
let td11 = -1/(1 - 1/(2*(ac1.di11*ac2.ev11 - ac1.dv11*ac2.ei11) + ac1.dv11 + ac2.ei11))
let td12 = -1/(1 - 1/(2*(ac1.di12*ac2.ev12 - ac1.dv12*ac2.ei12) + ac1.dv12 + ac2.ei12))
let td13 = -1/(1 - 1/(2*(ac1.di13*ac2.ev13 - ac1.dv13*ac2.ei13) + ac1.dv13 + ac2.ei13))
let td14 = -1/(1 - 1/(2*(ac1.di14*ac2.ev14 - ac1.dv14*ac2.ei14) + ac1.dv14 + ac2.ei14))
let td21 = -1/(1 - 1/(2*(ac1.di21*ac2.ev21 - ac1.dv21*ac2.ei21) + ac1.dv21 + ac2.ei21))
let td22 = -1/(1 - 1/(2*(ac1.di22*ac2.ev22 - ac1.dv22*ac2.ei22) + ac1.dv22 + ac2.ei22))
let tc11 = -1/(1 - 1/(2*(ac3.ci11*cw11 - ac3.cv11*cj11) + ac3.cv11 + cj11))
let tc12 = -1/(1 - 1/(2*(ac3.ci12*cw12 - ac3.cv12*cj12) + ac3.cv12 + cj12))
let tc13 = -1/(1 - 1/(2*(ac3.ci13*cw13 - ac3.cv13*cj13) + ac3.cv13 + cj13))
let tc14 = -1/(1 - 1/(2*(ac3.ci14*cw14 - ac3.cv14*cj14) + ac3.cv14 + cj14))
let tc21 = -1/(1 - 1/(2*(ac3.ci21*cw21 - ac3.cv21*cj21) + ac3.cv21 + cj21))
let tc22 = -1/(1 - 1/(2*(ac3.ci22*cw22 - ac3.cv22*cj22) + ac3.cv22 + cj22))

* unity crossing and phase margin of each loop
let fr = ac1.f
let npts = length(fr)
foreach t td11 td12 td13 td14 td21 td22 tc11 tc12 tc13 tc14 tc21 tc22
  let m = mag($t)
  let p = 180/pi*cph($t)
  let i = 1
  let fu = 0
  let pm = -999
  while i < npts
    if m[i] <= 1
      if m[i-1] > 1
        let x = ln(m[i-1])/(ln(m[i-1]) - ln(m[i]))
        let fu = exp(ln(fr[i-1]) + x*(ln(fr[i]) - ln(fr[i-1])))
        let pm = 180 + p[i-1] + x*(p[i] - p[i-1])
        let i = npts
      end
    end
    let i = i + 1
  end
  let u_$t = fu
  let m_$t = pm
end

* open-loop gain at 100 Hz: worse phase at the common mode; swung for the record;
* the first OTA's figures are the worse of its two chopper states. lesser() is
* written out, since ngspice 45's min(a, b) read 0 for two equal unity crossings
define lesser(a, b) (a + b - abs(a - b))/2
let g11 = db(mag(ac1.a11[0]))
let g12 = db(mag(ac1.a12[0]))
let g13 = db(mag(ac1.a13[0]))
let g14 = db(mag(ac1.a14[0]))
let g21 = db(mag(ac1.a21[0]))
let g22 = db(mag(ac1.a22[0]))
let gs1 = db(mag(ac1.as1[0]))
let gs2 = db(mag(ac1.as2[0]))
let gs3 = db(mag(ac1.as3[0]))
let gs4 = db(mag(ac1.as4[0]))
let ota_gain_swing_db = lesser(lesser(gs1, gs2), lesser(gs3, gs4))
let ota1_gain_db = lesser(lesser(g11, g12), lesser(g13, g14))
let ota2_gain_db = lesser(g21, g22)
let ota1_pm_p1_deg = lesser(m_td11, m_td13)
let ota1_pm_p2_deg = lesser(m_td12, m_td14)
let ota2_pm_p1_deg = m_td21
let ota2_pm_p2_deg = m_td22
let ota1_pm_deg = lesser(lesser(m_td11, m_td12), lesser(m_td13, m_td14))
let ota2_pm_deg = lesser(m_td21, m_td22)
let cmfb1_pm_deg = lesser(lesser(m_tc11, m_tc12), lesser(m_tc13, m_tc14))
let cmfb2_pm_deg = lesser(m_tc21, m_tc22)
let ota1_ugf_p1_mhz = lesser(u_td11, u_td13)/1e6
let ota1_ugf_mhz = lesser(u_td12, u_td14)/1e6
let ota2_ugf_p1_mhz = u_td21/1e6
let ota2_ugf_mhz = u_td22/1e6
let cmfb1_ugf_mhz = lesser(lesser(u_tc11, u_tc12), lesser(u_tc13, u_tc14))/1e6
let cmfb2_ugf_mhz = lesser(u_tc21, u_tc22)/1e6
echo "ota1_gain_db = $&ota1_gain_db"
echo "ota2_gain_db = $&ota2_gain_db"
echo "ota1_pm_deg = $&ota1_pm_deg"
echo "ota2_pm_deg = $&ota2_pm_deg"
echo "cmfb1_pm_deg = $&cmfb1_pm_deg"
echo "cmfb2_pm_deg = $&cmfb2_pm_deg"
echo "ota1_ugf_mhz = $&ota1_ugf_mhz"
echo "ota2_ugf_mhz = $&ota2_ugf_mhz"
echo "ota_gain_swing_db = $&ota_gain_swing_db"
echo "ota1_pm_p1_deg = $&ota1_pm_p1_deg"
echo "ota1_pm_p2_deg = $&ota1_pm_p2_deg"
echo "ota2_pm_p1_deg = $&ota2_pm_p1_deg"
echo "ota2_pm_p2_deg = $&ota2_pm_p2_deg"
echo "ota1_ugf_p1_mhz = $&ota1_ugf_p1_mhz"
echo "ota2_ugf_p1_mhz = $&ota2_ugf_p1_mhz"
echo "cmfb1_ugf_mhz = $&cmfb1_ugf_mhz"
echo "cmfb2_ugf_mhz = $&cmfb2_ugf_mhz"
.endc
.end
