pumod start: bias start-up from a 10 us supply ramp with PD low
*-------------------------------------------------------------------------------
* start.sp  bias start-up from a supply ramp
*-------------------------------------------------------------------------------

* Supply ramp from 0; PD held low through 50 Ohm
VDDA  vdda  0     pwl(0 0 10u {vdd})
VPD   pds   0     0
RPD   pds   pd    50

* Device under test
XDUT  vdda  0     pd    ib1   ib2   vcmi  pumod_bias

* OTA bias inputs: diode-connected PMOS to VDDA, ammeter in IB1
VAM1  ib1m  ib1   0
XML1  ib1m  ib1m  vdda  vdda  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XML2  ib2   ib2   vdda  vdda  sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

.options method=gear reltol=1e-4
.save i(VAM1) i(VDDA) v(vcmi)
.tran 10n 40u

.control
set num_threads=1
run
* Means over 1 us at 20 us and 40 us (10 and 30 us after the ramp)
meas tran i40 avg i(VAM1) from=39u to=40u
meas tran i20 avg i(VAM1) from=19.5u to=20.5u
meas tran vcmi_v avg v(vcmi) from=39u to=40u
meas tran idd avg i(VDDA) from=39u to=40u
let ibias_ua = i40 * 1e6
let ibias_err_pct = abs(i20 - i40) / i40 * 100
let idd_ua = -idd * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_err_pct = $&ibias_err_pct"
echo "idd_ua = $&idd_ua"
.endc
.end
