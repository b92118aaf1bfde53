pumod model: integrator noise in the integrate phase
*-------------------------------------------------------------------------------
* ota_noise.sp  output noise of the closed loop, device by device
*-------------------------------------------------------------------------------
* The first integrator closed in P2, as in the step deck but static. VNA, in
* series with the P side's reference, is the input that .noise asks for; the
* post script reads the OTA's own devices' contributions to the differential
* output noise, so the summary interval of 1 keeps each of them. ngspice's
* devices are silent in a transient and it has no periodic noise analysis: this
* small-signal noise is an estimate of what the integrator samples. Sparse 1.3
* solves it, since KLU breaks .noise.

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
* Integrator, loop closed
*-------------------------------------------------------------------------------
VNA   vrefp nap   dc 0 ac 1
XM3P  ap    0     nap   vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4N  an    vdda  vrefn 0     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XI    vdda  0     pd    ib1   vcmi  vrefp vrefn cm06  ap    an    xp    xn
+     op    on    op    on    cmc   vbpn  sp    sn    bp    bn
+     vdda  0     vdda  0     int1_p2
* the next stage's plates, held for the operating point as the fixture held them
LSP   sp    cm06  1G
LSN   sn    cm06  1G
LBP   bp    vcmi  1G
LBN   bn    vcmi  1G

* operating point; 1 TH keeps the paths open down to 1 Hz
LOP   op    cm06  1T
LON   on    cm06  1T
LXP   xp    vcmi  1T
LXN   xn    vcmi  1T
LCM   cmc   vbpn  1T

.options method=gear reltol=1e-4 sparse

.control
set num_threads=1
set sqrnoise
noise v(op,on) vna dec 20 1 3g 1
setplot noise1
write ota_noise.raw all
.endc
.end
