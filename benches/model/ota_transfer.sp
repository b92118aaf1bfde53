pumod model: OTA DC transfer over the integrator's output range
*-------------------------------------------------------------------------------
* ota_transfer.sp  differential input needed for each differential output
*-------------------------------------------------------------------------------
* The first integrator in P2 with its outputs held at 0.6 V +- vod/2, swept
* outwards from the common mode. A nulling loop sets the virtual grounds
* (VCMI +- vid/2) so that the OTA delivers no differential current into the
* held outputs: vid is then the input that the OTA needs for that output, the
* classic servo measurement of an amplifier's open-loop DC transfer. The loop
* is limited to +-150 mV a side, where the input pair is fully steered, so an
* output that the OTA cannot reach shows as vid at that limit. The common-mode
* current into the held outputs, which the CMFB would null, is left to the
* sources. After the two sweeps the chopper is crossed and two short sweeps
* out from the common mode give the crossed state's offset: the chopped
* devices' part changes sign there and the rest does not. Every sweep starts
* at the common mode, since the crossed state's operating point failed at
* ss -40 C from an output 40 mV off it.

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
* Integrator, outputs held
*-------------------------------------------------------------------------------
XM3P  ap    0     vrefp vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4N  an    vdda  vrefn 0     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XI    vdda  0     pd    ib1   vcmi  vrefp vrefn cm06  ap    an    xp    xn
+     op    on    op    on    cmc   vbpn  sp    sn    bp    bn
+     cis   cix   cos   cox   int1_p2
* the next stage's plates, held for the operating point as the fixture held them
LSP   sp    cm06  1G
LSN   sn    cm06  1G
LBP   bp    vcmi  1G
LBN   bn    vcmi  1G

* CMFB control node for the operating point
LCM   cmc   vbpn  1G

* chopper, straight first
VCIS  cis   0     {vdd}
VCIX  cix   0     0
VCOS  cos   0     {vdd}
VCOX  cox   0     0

* outputs: OP swept, ON its mirror about 0.6 V
VOP   op    cm06  dc 0
EON   on    cm06  op    cm06  -1

* nulling loop, 1 GOhm: 1 nA of differential current moves vid by 1 V
BXN   xn    vcmi  V = 0.15*tanh(-1e9*(i(vop) - i(eon))/0.3)
BXP   xp    vcmi  V = -0.15*tanh(-1e9*(i(vop) - i(eon))/0.3)

* The virtual grounds start near VCMI: with the chopper's switches between
* them and the pair, every method of the operating point failed from 0 V at
* tt -40 C.
.nodeset v(xp)=0.25 v(xn)=0.25

* 1 TOhm from every node to ground: without it the operating point of the
* extracted bias failed at ss -40 C through every method ngspice has. It adds
* 0.6 pA at a held output, against the nA that the nulling loop works with.
.options method=gear reltol=1e-5 rshunt=1e12

.control
set num_threads=1
dc vop 0 @VOD_HALF_MAX@ @VOD_HALF_STEP@
write ota_transfer_up.raw v(op) v(on) v(xp) v(xn)
dc vop 0 -@VOD_HALF_MAX@ -@VOD_HALF_STEP@
write ota_transfer_down.raw v(op) v(on) v(xp) v(xn)
alter vcis dc = 0
alter vcix dc = @VDD@
alter vcos dc = 0
alter vcox dc = @VDD@
dc vop 0 0.02 0.01
write ota_crossed_up.raw v(op) v(on) v(xp) v(xn)
dc vop 0 -0.02 -0.01
write ota_crossed_down.raw v(op) v(on) v(xp) v(xn)
.endc
.end
