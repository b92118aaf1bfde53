pumod model: OTA differential input capacitance
*-------------------------------------------------------------------------------
* ota_input.sp  capacitance on the OTA's inputs, chopper straight
*-------------------------------------------------------------------------------
* The OTA core at the integrator's operating point, its inputs driven with
* +-0.5 V AC about VCMI and its outputs held at 0.6 V, as Ci holds them through
* a chop edge. The differential capacitance on each input is the charge that
* each toggle of the input chopper hands from one virtual ground to the other.
* It includes the input chopper's outer junctions, a few fF that stay on the
* virtual grounds, so the figure errs towards more charge.

.include @HEADER@
.include @NETLIST@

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
* OTA, outputs held
*-------------------------------------------------------------------------------
XC    vdda  0     pd    pdb   ib1   inp   inn   op    on    cmc   vbpn
+     vdda  0     vdda  0     pumod_ota_core
XF    vdda  0     pd    op    on    cmc   vbpn  0     vdda  vdda  0     vrefp vrefn pumod_ota_cmfb
XWC   cmc   0     cparasitic c=55f

VGP   inp   vcmi  dc 0 ac 0.5
VGN   inn   vcmi  dc 0 ac 0.5 180
VOP   op    cm06  dc 0
VON   on    cm06  dc 0

* CMFB control node for the operating point
LCM   cmc   vbpn  1G

.options method=gear reltol=1e-4

.control
set num_threads=1
ac dec 20 100k 10meg
write ota_input.raw i(vgp) i(vgn)
.endc
.end
