*-------------------------------------------------------------------------------
* int_fixture.inc  first integrator in the integrate phase, static
*-------------------------------------------------------------------------------
* P1 = 0, P2 = VDDA. Node names follow pumod_int: the P side's virtual ground
* XP is the OTA's inverting input and Ci ties it to OUTP. The feedback side of
* Ci (FP, FN) is a port, so that a deck can break the loop between OP/ON and
* FP/FN or close it; so are the input plates of Cs (AP, AN). The virtual
* grounds (XP, XN), the outputs and the CMFB control node (CMC) have no DC path
* in P2: each deck holds them for the operating point in its own way, the AC
* decks through 1 GH, the transient decks through switches that open before
* the steps. Cs and Ci are the integrator's own instances, copied from its
* netlist at the run. The plates of the next stage's Cs behind its off switch
* (SP, SN, and BP, BN behind XMDP, XMDN) are ports too and each deck holds them
* as it holds the others: a 1 GH inductor in a transient puts L/h = 1e22 into
* the matrix at the first 0.1 ps steps, and the step deck then failed to
* converge at its first time points (design notes, D6). The chopper's gates
* (CIS CIX COS COX) are ports: VDDA VSS VDDA VSS hold it straight.

.subckt int1_p2 VDDA VSS PD IB VCMI VREFP VREFN CM06 AP AN XP XN OP ON FP FN
+ CMC VBPN SP SN BP BN CIS CIX COS COX

* OTA, split at the CMFB control node
XC    VDDA  VSS   PD    PDB   IB    XN    XP    OP    ON    CMC   VBPN
+     CIS   CIX   COS   COX   pumod_ota_core
XF    VDDA  VSS   PD    OP    ON    CMC   VBPN  VSS   VDDA  VDDA  VSS   VREFP VREFN pumod_ota_cmfb

* wiring inside the drawn OTA, from its extraction
XWC   CMC   VSS   cparasitic c=55f
XWOP  OP    VSS   cparasitic c=47f
XWON  ON    VSS   cparasitic c=47f

* Cs (GP-AP, GN-AN) and Ci (XP-FP, XN-FN) from the integrator's netlist
@INT_CAPS@

* OTA-side switches of Cs: P2 on, P1 off
XM2P  GP    VDDA  XP    VSS   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2N  GN    VDDA  XN    VSS   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1P  GP    VSS   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1N  GN    VSS   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* next stage: the second integrator's Cs behind its bootstrapped switch, off
* in P2, bottom plate at VCMI
XMBP  SP    VSS   FP    VSS   sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMBN  SN    VSS   FN    VSS   sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
@NEXT_CAPS@
XMDP  BP    VSS   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMDN  BN    VSS   VCMI  VSS   sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wiring: inputs, plates, 15 fF in the integrator and 50 fF to the next one
XWXP  XP    VSS   cparasitic c=8f
XWXN  XN    VSS   cparasitic c=8f
XWGP  GP    VSS   cparasitic c=6f
XWGN  GN    VSS   cparasitic c=6f
XWFP  FP    VSS   cparasitic c=65f
XWFN  FN    VSS   cparasitic c=65f

.ends int1_p2
