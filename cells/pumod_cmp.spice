*-------------------------------------------------------------------------------
* pumod_cmp.spice  StrongARM comparator with SR latch
*-------------------------------------------------------------------------------
.subckt pumod_cmp VDDA VSS CK INP INN Y YB

* NMOS input: at 0.6 V CM a PMOS pair would see Vsg < 0.54 V at 1.14 V.

* Tail
XM0   nt    CK    VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  ng=1  ad=0.29p  as=0.29p  pd=2.58u ps=2.58u  $ small: CK-low leakage

* Input pair
XM1   dp    INP   nt    VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2  ad=0.76p  as=1.16p  pd=4.76u ps=9.16u  $ 2 um2 each: offset sigma ~5 mV
XM2   dn    INN   nt    VSS   sg13_lv_nmos w=4u    l=0.5u  ng=2  ad=0.76p  as=1.16p  pd=4.76u ps=9.16u

* Cross-coupled latch
XM3   on    op    dp    VSS   sg13_lv_nmos w=2u    l=0.25u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ longer L: latch offset
XM4   op    on    dn    VSS   sg13_lv_nmos w=2u    l=0.25u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
XM5   on    op    VDDA  VDDA  sg13_lv_pmos w=2u    l=0.25u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
XM6   op    on    VDDA  VDDA  sg13_lv_pmos w=2u    l=0.25u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u

* Reset to VDDA
XM7   on    CK    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XM8   op    CK    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XM9   dp    CK    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.29p  as=0.29p  pd=2.58u ps=2.58u  $ clears the pair's drains
XM10  dn    CK    VDDA  VDDA  sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* Buffers: equal, state-free loads on the latch
XB1   onb   on    VDDA  VSS   sg13g2_inv_1
XB2   opb   op    VDDA  VSS   sg13g2_inv_1

* SR latch: ONB high sets Y
XL1   Y     opb   YB    VDDA  VSS   sg13g2_nor2_1
XL2   YB    onb   Y     VDDA  VSS   sg13g2_nor2_1

* Wire loads
XCW1  op    VSS   cparasitic c=2f
XCW2  on    VSS   cparasitic c=2f
.ends pumod_cmp
