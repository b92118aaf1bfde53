pumod model: OTA loop gain in the integrate phase, Tian probe
*-------------------------------------------------------------------------------
* ota_loop.sp  integrate-phase loop gain and capacitor units
*-------------------------------------------------------------------------------
* The first integrator's loop in P2, broken between the OTA outputs and the
* feedback side by a differential Tian probe: one run with the probe's voltage
* sources, one with its current sources. Beside it, each capacitor unit of the
* integrator, driven alone, gives its value at the corner.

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
* Loop
*-------------------------------------------------------------------------------
* input plates of Cs on the references through pumod_int's switches
XM3P  ap    0     vrefp vdda  sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4N  an    vdda  vrefn 0     sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XI    vdda  0     pd    ib1   vcmi  vrefp vrefn cm06  ap    an    xp    xn
+     op    on    fp    fn    cmc   vbpn  sp    sn    bp    bn
+     vdda  0     vdda  0     int1_p2
* the next stage's plates, held for the operating point as the fixture held them
LSP   sp    cm06  1G
LSN   sn    cm06  1G
LBP   bp    vcmi  1G
LBN   bn    vcmi  1G

* probe: differential voltage, differential current
.param mdv=0 mdi=0
VDP   op    fp    dc 0 ac {mdv}
VDN   on    fn    dc 0 ac {mdv} 180
IDP   0     op    dc 0 ac {mdi}
IDN   0     on    dc 0 ac {mdi} 180

* operating point: output common mode and virtual grounds
LOP   op    cm06  1G
LON   on    cm06  1G
LXP   xp    vcmi  1G
LXN   xn    vcmi  1G
LCM   cmc   vbpn  1G

*-------------------------------------------------------------------------------
* Capacitor units
*-------------------------------------------------------------------------------
@CAP_PROBES@

.options method=gear reltol=1e-4

.control
set num_threads=1
alterparam mdv=1
reset
ac dec 20 100 3g
write ota_loop_v.raw v(op) v(on) v(xp) v(xn) i(vdp) i(vdn) @CAP_CURRENTS@
alterparam mdv=0
alterparam mdi=1
reset
ac dec 20 100 3g
write ota_loop_i.raw v(op) v(on) i(vdp) i(vdn)
.endc
.end
