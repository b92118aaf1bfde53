pumod model: comparator offsets of ten mismatch draws by bisection
*-------------------------------------------------------------------------------
* cmp_mismatch.sp  comparator offset spread over mismatch draws
*-------------------------------------------------------------------------------
* The header's MOS library is its mismatch section here, with a fixed seed, so
* each of ten equal fixtures draws its own devices. Each bisection run is one
* P1 cycle from reset, as in the offset deck.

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
VCK   cks   0     pulse(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)

* trial inputs, set by the bisection
VTP1  s1p   cm    dc 0
VTN1  s1n   cm    dc 0
VTP2  s2p   cm    dc 0
VTN2  s2n   cm    dc 0
VTP3  s3p   cm    dc 0
VTN3  s3n   cm    dc 0
VTP4  s4p   cm    dc 0
VTN4  s4n   cm    dc 0
VTP5  s5p   cm    dc 0
VTN5  s5n   cm    dc 0
VTP6  s6p   cm    dc 0
VTN6  s6n   cm    dc 0
VTP7  s7p   cm    dc 0
VTN7  s7n   cm    dc 0
VTP8  s8p   cm    dc 0
VTN8  s8n   cm    dc 0
VTP9  s9p   cm    dc 0
VTN9  s9n   cm    dc 0
VTP10 s10p  cm    dc 0
VTN10 s10n  cm    dc 0

X1    vdda  0     cks   s1p   s1n   ck1   y1    cmp_fixture
X2    vdda  0     cks   s2p   s2n   ck2   y2    cmp_fixture
X3    vdda  0     cks   s3p   s3n   ck3   y3    cmp_fixture
X4    vdda  0     cks   s4p   s4n   ck4   y4    cmp_fixture
X5    vdda  0     cks   s5p   s5n   ck5   y5    cmp_fixture
X6    vdda  0     cks   s6p   s6n   ck6   y6    cmp_fixture
X7    vdda  0     cks   s7p   s7n   ck7   y7    cmp_fixture
X8    vdda  0     cks   s8p   s8n   ck8   y8    cmp_fixture
X9    vdda  0     cks   s9p   s9n   ck9   y9    cmp_fixture
X10   vdda  0     cks   s10p  s10n  ck10  y10   cmp_fixture

* a plain operating point can leave an SR latch metastable, whose first
* transient step then fails: the latches start reset
.nodeset v(y1)=0 v(y2)=0 v(y3)=0 v(y4)=0 v(y5)=0 v(y6)=0 v(y7)=0 v(y8)=0 v(y9)=0 v(y10)=0

.options method=gear reltol=1e-4

*-------------------------------------------------------------------------------
* Bisection
*-------------------------------------------------------------------------------
* The window of +-40 mV, eight sigma of the input pair's estimate, is checked
* at both ends first; 10 halvings leave 78 uV.
.control
set num_threads=1
save v(y1) v(y2) v(y3) v(y4) v(y5) v(y6) v(y7) v(y8) v(y9) v(y10)
setplot const
let vhalf = @VDD@/2
let lo = vector(11)*0 - 0.04
let hi = vector(11)*0 + 0.04
let trial = vector(11)*0
let high = vector(11)*0

foreach edge -0.04 0.04
  foreach k 1 2 3 4 5 6 7 8 9 10
    let half = $edge/2
    alter vtp$k dc = $&half
    let half = -$edge/2
    alter vtn$k dc = $&half
  end
  tran 0.1n 11n
  foreach k 1 2 3 4 5 6 7 8 9 10
    let yend = v(y$k)[length(v(y$k)) - 1]
    echo "window $k $edge $&yend"
    let const.high[$k] = yend
  end
  destroy all
end

repeat 10
  foreach k 1 2 3 4 5 6 7 8 9 10
    let const.trial[$k] = (const.lo[$k] + const.hi[$k])/2
    let half = const.trial[$k]/2
    alter vtp$k dc = $&half
    let half = -const.trial[$k]/2
    alter vtn$k dc = $&half
  end
  tran 0.1n 11n
  foreach k 1 2 3 4 5 6 7 8 9 10
    let yend = v(y$k)[length(v(y$k)) - 1]
    if abs(yend - const.high[$k]) < const.vhalf
      let const.hi[$k] = const.trial[$k]
    else
      let const.lo[$k] = const.trial[$k]
    end
  end
  destroy all
end

setplot const
foreach k 1 2 3 4 5 6 7 8 9 10
  let middle = (lo[$k] + hi[$k])/2
  echo "threshold $k $&middle"
end
.endc
.end
