pumod model: integrator step response in the integrate phase
*-------------------------------------------------------------------------------
* int_step.sp  full-scale and small charge steps into the closed loop
*-------------------------------------------------------------------------------
* The first integrator closed in P2. The input plates of Cs move as they do at
* the start of P2: from a sampled input at full scale (0.85 and 0.35 V) to the
* opposite references, a differential step of 1 V that the loop turns into
* 0.5 V at the output, then back, then a 0.1 V step for the linear settling,
* 50 mV at the output, which the OTA follows without slewing.
* Each plate is driven through a transmission gate of pumod_int's reference
* switches, so that one fixture passes both levels.

.include @HEADER@
.include @NETLIST@
.include int_fixture.inc

*-------------------------------------------------------------------------------
* Supplies, references, bias
*-------------------------------------------------------------------------------
VDD   vdda  0     {vdd}
VPD   pds   0     0
RPD   pds   pd    50
VRP   rps   0     0.85
VRN   rns   0     0.35
RRP   rps   vrefp 100
RRN   rns   vrefn 100
VCM   cm06  0     0.6
XB    vdda  0     pd    ib1   ib2   vcmi  pumod_bias

*-------------------------------------------------------------------------------
* Steps
*-------------------------------------------------------------------------------
* steps at 10, 210 and 410 ns with 0.2 ns edges, through 100 Ohm as the references
VSP   sps   0     pwl(0 0.85 10n 0.85 10.2n 0.35 210n 0.35 210.2n 0.85 410n 0.85 410.2n 0.80)
VSN   sns   0     pwl(0 0.35 10n 0.35 10.2n 0.85 210n 0.85 210.2n 0.35 410n 0.35 410.2n 0.40)
RSP   sps   srp   100
RSN   sns   srn   100
XM3P  ap    0     srp   vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4P  ap    vdda  srp   0     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3N  an    0     srn   vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4N  an    vdda  srn   0     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

*-------------------------------------------------------------------------------
* Integrator, loop closed
*-------------------------------------------------------------------------------
XI    vdda  0     pd    ib1   vcmi  vrefp vrefn cm06  ap    an    xp    xn
+     op    on    op    on    cmc   vbpn  sp    sn    bp    bn
+     vdda  0     vdda  0     int1_p2

* operating point: the integrator's reset devices hold the virtual grounds at
* VCMI and short the outputs, and the bench's own gates hold the output common
* mode, the CMFB control node and the plates of the next stage's Cs behind its
* off switch (top at 0.6 V, bottom at VCMI, as the fixture's AC decks hold them
* through 1 GH); all open at 2 ns, 8 ns before the first step. Inductors there
* would end the run at its first time points (design notes D1, D6).
VRS   rsts  0     pwl(0 {vdd} 2n {vdd} 2.2n 0)
RRS   rsts  rst   100
XIR   rstb  rst   vdda  0     sg13g2_inv_1
XM6P  xp    rst   vcmi  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6N  xn    rst   vcmi  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5N  op    rst   on    0     sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM5P  op    rstb  on    vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XHOP  op    rst   cm06  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHON  on    rst   cm06  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHCM  cmc   rst   vbpn  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHSP  sp    rst   cm06  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHSN  sn    rst   cm06  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHBP  bp    rst   vcmi  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XHBN  bn    rst   vcmi  0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.options method=gear reltol=1e-4

* A first step of 0.01 ns (D4). With the next stage's plates on switches the
* first steps are no longer rejected, and 0.005 to 0.05 ns all run at tt 125 C
* (D6); 0.01 ns is kept so that the figures stay as they were.

.control
set num_threads=1
tran 0.01n 560n 0 0.2n
write int_step.raw v(op) v(on)
.endc
.end
