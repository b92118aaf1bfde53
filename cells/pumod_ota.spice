*-------------------------------------------------------------------------------
* pumod_ota.spice  chopped folded-cascode OTA with switched-capacitor CMFB
*-------------------------------------------------------------------------------
* Drawn inside the first integrator (layout/pumod_ota.py), so its wiring comes
* from the extraction and no estimated wire load stands here. The stab bench,
* which runs this schematic alone, loads the OTA's ports with the extracted
* wiring.
.subckt pumod_ota VDDA VSS PD IB INP INN OUTP OUTN P1 P1B P2 P2B VREFP VREFN CIS CIX COS COX
XCORE VDDA VSS PD PDB IB INP INN OUTP OUTN CMC VBPN CIS CIX COS COX pumod_ota_core
XCMFB VDDA VSS PD OUTP OUTN CMC VBPN P1 P1B P2 P2B VREFP VREFN pumod_ota_cmfb
.ends pumod_ota

*-------------------------------------------------------------------------------
* Amplifier and bias
*-------------------------------------------------------------------------------
* CMC is the gate of the top current sources; VBPN is their replica bias, which
* the CMFB refresh plates return to.
* Fingers: each drawn finger is one simulated device of the extraction in the
* whole-circuit runs (design review, R18), so no device has more fingers than
* its mirror needs. A mirror keeps the unit finger of its reference: in the
* kit's model a 10u/1u NMOS finger carries 1.2 to 1.7 times the current of two
* 5u/1u fingers at the same gate voltage (design notes, A10). XMT (5 x 5u) and
* XMRB copy XMIB's one 5u finger; XM3/XM4 (10 x 5u), XMN1 and XMQN1 copy XMR's
* 5u finger, so the sinks keep ten fingers. The 2.5u single-finger 5 uA
* sources (XMAT, XMDT, XMB2) set only bias levels. The input pair is 4 x 15u
* each, drawn as a cross-coupled quad (AABB over BBAA) with a dummy at each row
* end. The cascodes and the top sources, whose currents no unit ratio sets (CMFB
* sets XM9/XM10), use 10 to 12.5 um fingers.
.subckt pumod_ota_core VDDA VSS PD PDB IB INP INN OUTP OUTN CMC VBPN CIS CIX COS COX

* PD inverter
XMI1  PDB   PD    VDDA  VDDA  sg13_lv_pmos w=0.6u l=0.5u ng=1  ad=0.174p as=0.174p pd=1.78u  ps=1.78u  $ long L: sleep leakage
XMI2  PDB   PD    VSS   VSS   sg13_lv_nmos w=0.3u l=0.5u ng=1  ad=0.087p as=0.087p pd=1.18u  ps=1.18u

* Bias current input
XMIB  IB    IB    VDDA  VDDA  sg13_lv_pmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u $ 10 uA in, 2 uA/um; one 5u finger, the unit of XMT and XMRB (R18)

* Tail
XMT   TAIL  IB    VDDA  VDDA  sg13_lv_pmos w=25u  l=1u   ng=5  ad=5.25p  as=5.25p  pd=12.1u  ps=12.1u  $ 5 x IB = 50 uA; 5 of XMIB's 5u finger, not 10 x 2.5u: one simulated device a finger (R18)

* Input chopper, straight on CIS, crossed on CIX
* 4u: 350 Ohm at 0.25 V at ss -40 C, 1.14 V, so with the pair's gate (127 fF)
* the pole sits at 3.6 GHz. Its channel charge, a few fC, is taken back by
* the partner that turns on.
XMIS1 G1    CIS   INP   VSS   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMIS2 G2    CIS   INN   VSS   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMIX1 G2    CIX   INP   VSS   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
XMIX2 G1    CIX   INN   VSS   sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u

* Input pair, common-centroid in layout
XM1   FN    G1    TAIL  TAIL  sg13_lv_pmos w=60u  l=0.3u ng=4  ad=11.4p  as=14.4p  pd=1.52u  ps=61.92u $ 25 uA, weak inversion: gm/Id ~ 20; 4 x 15u, not 10 x 6u: one simulated device a finger (R18)
XM2   FP    G2    TAIL  TAIL  sg13_lv_pmos w=60u  l=0.3u ng=4  ad=11.4p  as=14.4p  pd=1.52u  ps=61.92u

* Folding sinks
XM3   FN    VBN   VSS   VSS   sg13_lv_nmos w=50u  l=1u   ng=10 ad=9.5p   as=10.5p  pd=3.8u   ps=29.2u  $ 50 uA = tail, 1:5 to XMR: slews 25 uA both ways; ten of XMR's 5u fingers (A10)
XM4   FP    VBN   VSS   VSS   sg13_lv_nmos w=50u  l=1u   ng=10 ad=9.5p   as=10.5p  pd=3.8u   ps=29.2u

* Output chopper, straight on COS, crossed on COX
* Between the folding nodes and the cascodes, so that the pair and the sinks
* are chopped together. 10u: 2.8 mV at 25 uA at ss -40 C, 1.14 V. No wider,
* since its capacitance lowers the folding pole.
XMOS1 CN    COS   FN    VSS   sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
XMOS2 CP    COS   FP    VSS   sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
XMOX1 CP    COX   FN    VSS   sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u
XMOX2 CN    COX   FP    VSS   sg13_lv_nmos w=10u  l=0.13u ng=2 ad=1.9p   as=3.4p   pd=10.76u ps=21.36u

* NMOS cascodes
XM5   OUTN  GBN   CN    VSS   sg13_lv_nmos w=40u  l=0.5u ng=4  ad=7.6p   as=9.6p   pd=1.52u  ps=21.92u $ 25 uA, short L: fold pole; 10u fingers
XM6   OUTP  GBP   CP    VSS   sg13_lv_nmos w=40u  l=0.5u ng=4  ad=7.6p   as=9.6p   pd=1.52u  ps=21.92u

* Boosters of the NMOS cascodes
* Each holds its cascode's source at NR, the drain of the sink reference.
XMA1  GBN   CN    SA    VDDA  sg13_lv_pmos w=8u   l=0.5u ng=2  ad=1.52p  as=2.32p  pd=0.76u  ps=17.16u $ bulk at VDDA:
XMA2  DA    NR    SA    VDDA  sg13_lv_pmos w=8u   l=0.5u ng=2  ad=1.52p  as=2.32p  pd=0.76u  ps=17.16u $ Vsb adds headroom
XMA3  GBN   DA    VSS   VSS   sg13_lv_nmos w=8u   l=4u   ng=1  ad=2.32p  as=2.32p  pd=16.58u ps=16.58u $ area: their offset is not chopped
XMA4  DA    DA    VSS   VSS   sg13_lv_nmos w=8u   l=4u   ng=1  ad=2.32p  as=2.32p  pd=16.58u ps=16.58u
XMAT  SA1   IB    VDDA  VDDA  sg13_lv_pmos w=2.5u l=1u   ng=1  ad=0.725p as=0.725p pd=5.58u  ps=5.58u  $ 5 uA
XMKA  SA    PD    SA1   VDDA  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  $ PD cut
XCA   GBN   VSS   cap_cmim w=11.5u l=11.5u                                                          $ 200 fF: booster UGF ~ 25 MHz, well damped
XMD1  GBP   CP    SB    VDDA  sg13_lv_pmos w=8u   l=0.5u ng=2  ad=1.52p  as=2.32p  pd=0.76u  ps=17.16u
XMD2  DB    NR    SB    VDDA  sg13_lv_pmos w=8u   l=0.5u ng=2  ad=1.52p  as=2.32p  pd=0.76u  ps=17.16u
XMD3  GBP   DB    VSS   VSS   sg13_lv_nmos w=8u   l=4u   ng=1  ad=2.32p  as=2.32p  pd=16.58u ps=16.58u
XMD4  DB    DB    VSS   VSS   sg13_lv_nmos w=8u   l=4u   ng=1  ad=2.32p  as=2.32p  pd=16.58u ps=16.58u
XMDT  SB1   IB    VDDA  VDDA  sg13_lv_pmos w=2.5u l=1u   ng=1  ad=0.725p as=0.725p pd=5.58u  ps=5.58u
XMKD  SB    PD    SB1   VDDA  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XCD   GBP   VSS   cap_cmim w=11.5u l=11.5u

* PMOS cascodes
XM7   OUTN  VCP   TN    VDDA  sg13_lv_pmos w=100u l=0.5u ng=8  ad=19p    as=21.5p  pd=3.04u  ps=28.44u    $ 0.25 uA/um: deep weak inversion, least Vds; 12.5u fingers
XM8   OUTP  VCP   TP    VDDA  sg13_lv_pmos w=100u l=0.5u ng=8  ad=19p    as=21.5p  pd=3.04u  ps=28.44u

* Top sources, CMFB controlled
XM9   TN    CMC   VDDA  VDDA  sg13_lv_pmos w=50u  l=1u   ng=4  ad=9.5p   as=12p    pd=1.52u  ps=26.92u  $ 25 uA; no larger: its gates load CMC, which slows the wake-up common mode; 12.5u fingers
XM10  TP    CMC   VDDA  VDDA  sg13_lv_pmos w=50u  l=1u   ng=4  ad=9.5p   as=12p    pd=1.52u  ps=26.92u

* Sink reference, wide-swing
XMRB  NB1   IB    VDDA  VDDA  sg13_lv_pmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u $ 10 uA; XMIB's 5u finger, as the tail's (R18)
XMKR  VBN   PD    NB1   VDDA  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  $ PD cut
XMRC  VBN   VCN   NR    VSS   sg13_lv_nmos w=10u  l=0.5u ng=2  ad=1.9p   as=2.9p   pd=0.76u  ps=21.16u $ XM5 density
XMR   NR    VBN   VSS   VSS   sg13_lv_nmos w=10u  l=1u   ng=2  ad=1.9p   as=2.9p   pd=0.76u  ps=21.16u $ 1:5 to XM3, 2:1 to XMN1 and XMQN1: 5u fingers, the unit of all four

* NMOS cascode bias
* NR = 5 uA x XRCN follows the PTAT bias current, as the saturation voltage
* does in weak inversion.
XMB2  NB2   IB    VDDA  VDDA  sg13_lv_pmos w=2.5u l=1u   ng=1  ad=0.725p as=0.725p pd=5.58u  ps=5.58u  $ 5 uA
XMKC  VCN   PD    NB2   VDDA  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  $ PD cut
XMCN  VCN   VCN   NX    VSS   sg13_lv_nmos w=5u   l=0.5u ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u $ XMRC density
XRCN  NX    VSS   VSS   rppd  w=0.5u l=64u                                                          $ 33 kOhm: 0.16 V at tt

* PMOS cascode bias
XMN1  NP1   VBN   VSS   VSS   sg13_lv_nmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u $ 5 uA
XMN2  NP2   VCN   NP1   VSS   sg13_lv_nmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u
XMKP  VCP   PDB   NP2   VSS   sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u  $ PD cut
XMCP  VCP   VCP   PX    VDDA  sg13_lv_pmos w=20u  l=0.5u ng=2  ad=3.8p   as=5.8p   pd=0.76u  ps=41.16u $ XM7 density
XRCP  VDDA  PX    VSS   rppd  w=0.5u l=64u                                                          $ Vsd of XM9

* Replica of a top source, one fifth
XMQN1 NQ1   VBN   VSS   VSS   sg13_lv_nmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u $ 5 uA
XMQN2 NQ2   VCN   NQ1   VSS   sg13_lv_nmos w=5u   l=1u   ng=1  ad=1.45p  as=1.45p  pd=10.58u ps=10.58u
XMKQ  VBPN  PDB   NQ2   VSS   sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMQC  VBPN  VCP   TQ    VDDA  sg13_lv_pmos w=20u  l=0.5u ng=2  ad=3.8p   as=5.8p   pd=0.76u  ps=41.16u
XMQ   TQ    VBPN  VDDA  VDDA  sg13_lv_pmos w=10u  l=1u   ng=2  ad=1.9p   as=2.9p   pd=0.76u  ps=21.16u $ 1:5 to XM9

* Power-down clamps
* Every clamped mirror output has a PD cut in series (XMK*): otherwise the
* off mirror device would leak straight into the clamp.
XMP1  IB    PDB   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP2  VCP   PDB   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP3  CMC   PDB   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP4  VBPN  PDB   VDDA  VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP5  VBN   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP6  VCN   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP7  GBN   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMP8  GBP   PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u

.ends pumod_ota_core

*-------------------------------------------------------------------------------
* Switched-capacitor common-mode feedback
*-------------------------------------------------------------------------------
* Each Cr is two halves, refreshed from VREFP and from VREFN, so a refresh
* carries no differential charge. Bank A shares in P1, bank B in P2.
.subckt pumod_ota_cmfb VDDA VSS PD OUTP OUTN CMC VBPN P1 P1B P2 P2B VREFP VREFN

* Sense capacitors, 40 fF
XCCP  CMC   OUTP  cap_cmim w=5.16u l=5.16u
XCCN  CMC   OUTN  cap_cmim w=5.16u l=5.16u

* Outputs to VSS in power-down
* With CMC at VDDA this presets Cc to VDDA. Outputs at VDDA would put the full
* supply across the NMOS cascode and sink, which leak 0.5 uA a side at ff 125 C.
XMZP  OUTP  PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMZN  OUTN  PD    VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* Bank A
XBA   VDDA VSS OUTP OUTN CMC VBPN P1 P1B P2 P2B VREFP VREFN pumod_ota_bank
* Bank B
XBB   VDDA VSS OUTP OUTN CMC VBPN P2 P2B P1 P1B VREFP VREFN pumod_ota_bank
.ends pumod_ota_cmfb

*-------------------------------------------------------------------------------
* One refresh bank: Cr = 2 x 60 fF per side, 3 x Cc
*-------------------------------------------------------------------------------
.subckt pumod_ota_bank VDDA VSS OUTP OUTN CMC VBPN S SB R RB VREFP VREFN

* Capacitors, control plate common
XC1   CA    AP1   cap_cmim w=6.32u l=6.32u
XC2   CA    AP2   cap_cmim w=6.32u l=6.32u
XC3   CA    AN1   cap_cmim w=6.32u l=6.32u
XC4   CA    AN2   cap_cmim w=6.32u l=6.32u

* Share
XS1N  AP1   S     OUTP  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XS1P  AP1   SB    OUTP  VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XS2N  AP2   S     OUTP  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XS2P  AP2   SB    OUTP  VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XS3N  AN1   S     OUTN  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XS3P  AN1   SB    OUTN  VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XS4N  AN2   S     OUTN  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XS4P  AN2   SB    OUTN  VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XS5N  CA    S     CMC   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XS5P  CA    SB    CMC   VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* Refresh
XR1   AP1   RB    VREFP VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XR2   AP2   R     VREFN VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR3   AN1   RB    VREFP VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XR4   AN2   R     VREFN VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR5N  CA    R     VBPN  VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XR5P  CA    RB    VBPN  VDDA  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

.ends pumod_ota_bank
