pumod switch: on-resistance of the bootstrapped sampling switch over the input range
*-------------------------------------------------------------------------------
* switch.sp  bootstrapped switch on-resistance, 0.3 to 0.9 V
*-------------------------------------------------------------------------------
* The switch is charged for 20 ns, then tracks; 130 ns later 10 mV is held
* across it and its current gives Ron.

.param vin = 0.6

VDD  vdd 0 {vdd}
VIN  in  0 {vin}
VOUT out 0 {vin-0.01}
VCK  sck 0 pulse(0 {vdd} 20n 1n 1n 300n 400n)
RCK  sck ckd 50
XI1  ckb ckd vdd 0 sg13g2_inv_2
XI2  ck  ckb vdd 0 sg13g2_inv_2
XSW  in out ck ckb vdd 0 pumod_bootsw
* the integrator's sampling capacitor, as load on the boosted gate's swing
XCS  out 0 cap_cmim w=25.7u l=25.7u

.options method=gear reltol=1e-4
.control
let worst = 0
foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
  alterparam vin = $v
  reset
  tran 0.1n 150n
  meas tran iout find i(vout) at=150n
  let ron = 0.01 / iout
  echo "input $v V: Ron $&ron Ohm"
  if ron > worst
    let worst = ron
  end
end
echo "ron_max_ohm = $&worst"
.endc
.end
