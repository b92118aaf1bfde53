pumod model: comparator offset by bisection and decision time at 1 mV
*-------------------------------------------------------------------------------
* cmp_offset.sp  comparator offset and decision time
*-------------------------------------------------------------------------------
* Each bisection run is one P1 cycle from reset: the StrongARM sets or resets
* the SR latch whatever state the operating point left it in, so Y at 11 ns is
* the decision. Then three cycles at threshold -1, +1, -1 mV flip Y twice.

.include @HEADER@
.include @NETLIST@

*-------------------------------------------------------------------------------
* Fixture
*-------------------------------------------------------------------------------
* P1 from an inv_1 with 60 fF: the edge of the clock generator's inv_2 driving
* the 120 fF of P1. The inputs come from the second integrator's outputs,
* about 1 kOhm in hold, and Y drives one gate of the clock generator.
.subckt cmp_fixture VDDA VSS CKS SP SN CK Y
XCK1  ckb   CKS   VDDA  VSS   sg13g2_inv_1
XCK2  CK    ckb   VDDA  VSS   sg13g2_inv_1
XWCK  CK    VSS   cparasitic c=60f
RIP   SP    inp   1k
RIN   SN    inn   1k
XWIP  inp   VSS   cparasitic c=35f
XWIN  inn   VSS   cparasitic c=35f
XCMP  VDDA  VSS   CK    inp   inn   Y     yb    pumod_cmp
XLY   yl    Y     VDDA  VSS   sg13g2_inv_1
XWY   Y     VSS   cparasitic c=10f
XWYB  yb    VSS   cparasitic c=10f
.ends cmp_fixture

*-------------------------------------------------------------------------------
* Supplies and stimuli
*-------------------------------------------------------------------------------
VDD   vdda  0     {vdd}
VCM   cm    0     0.6

* P1 rises at 5, 25 and 45 ns
VCK   cks   0     pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)

* overdrive, +-0.5 mV a side from 19 ns on, in P1's low phases; zero until
* the decision-time run sets it
VAP   ap    cm    pulse(0 0 19n 0.2n 0.2n 19.8n 40n)
VAN   an    cm    pulse(0 0 19n 0.2n 0.2n 19.8n 40n)

* trial input, set by the bisection
VTP1  s1p   ap    dc 0
VTN1  s1n   an    dc 0

X1    vdda  0     cks   s1p   s1n   ck1   y1    cmp_fixture

* a plain operating point can leave the SR latch metastable, whose first
* transient step then fails: the latch starts reset
.nodeset v(y1)=0

.options method=gear reltol=1e-4

*-------------------------------------------------------------------------------
* Bisection, then decision time
*-------------------------------------------------------------------------------
* The window of +-40 mV is checked at both ends first; 10 halvings leave
* 78 uV.
.control
set num_threads=1
save v(y1) v(ck1)
setplot const
let vhalf = @VDD@/2
let lo = vector(2)*0 - 0.04
let hi = vector(2)*0 + 0.04
let trial = vector(2)*0
let high = vector(2)*0

foreach edge -0.04 0.04
  let half = $edge/2
  alter vtp1 dc = $&half
  let half = -$edge/2
  alter vtn1 dc = $&half
  tran 0.1n 11n
  let yend = v(y1)[length(v(y1)) - 1]
  echo "window 1 $edge $&yend"
  let const.high[1] = yend
  destroy all
end

repeat 10
  let const.trial[1] = (const.lo[1] + const.hi[1])/2
  let half = const.trial[1]/2
  alter vtp1 dc = $&half
  let half = -const.trial[1]/2
  alter vtn1 dc = $&half
  tran 0.1n 11n
  let yend = v(y1)[length(v(y1)) - 1]
  if abs(yend - const.high[1]) < const.vhalf
    let const.hi[1] = const.trial[1]
  else
    let const.lo[1] = const.trial[1]
  end
  destroy all
end

setplot const
let middle = (lo[1] + hi[1])/2
echo "threshold 1 $&middle"

let half = middle/2
alter vtp1 dc = $&half
let half = -middle/2
alter vtn1 dc = $&half
alter @vap[pulse] = [ -0.0005  0.0005 19n 0.2n 0.2n 19.8n 40n ]
alter @van[pulse] = [  0.0005 -0.0005 19n 0.2n 0.2n 19.8n 40n ]
tran 0.1n 60n
write cmp_decision.raw v(ck1) v(y1)
.endc
.end
