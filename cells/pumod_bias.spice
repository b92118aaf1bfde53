*-------------------------------------------------------------------------------
* pumod_bias.spice  beta-multiplier bias with start-up and power-down
*-------------------------------------------------------------------------------
.subckt pumod_bias VDDA VSS PD IB1 IB2 VCMI

* Mirror devices are self-cascode pairs (gates tied, top 4x W/L): in weak
* inversion DIBL moves a plain 2u device 25 % between 0.25 and 0.6 V of Vds.

* PD inverter
XMI1  pdb   PD    VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.5u ng=1  ad=0.174p as=0.174p pd=1.78u ps=1.78u  $ long L: sleep leakage
XMI2  pdb   PD    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u ng=1  ad=0.087p as=0.087p pd=1.18u ps=1.18u

* Beta-multiplier core
XM1   n1    nbias VSS   VSS   sg13_lv_nmos w=5u    l=2u   ng=1  ad=1.45p  as=1.45p  pd=10.6u ps=10.6u  $ unit: 2.5 uA, weak inversion
XM1C  nbias nbias n1    VSS   sg13_lv_nmos w=5u    l=0.5u ng=1  ad=1.45p  as=1.45p  pd=10.6u ps=10.6u
XM2   n2    nbias nres  VSS   sg13_lv_nmos w=20u   l=2u   ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u  $ K = 4; drawn as 4 units of XM1 round it (own diffusions)
XM2C  n2c   nbias n2    VSS   sg13_lv_nmos w=20u   l=0.5u ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u
XSW0  pbias pdb   n2c   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ cuts the K-side leakage in PD
XM3   p3    pbias VDDA  VDDA  sg13_lv_pmos w=2.5u  l=2u   ng=1  ad=0.725p as=0.725p pd=5.58u ps=5.58u
XM3C  nbias pbias p3    VDDA  sg13_lv_pmos w=2.5u  l=0.5u ng=1  ad=0.725p as=0.725p pd=5.58u ps=5.58u
XM4   p4    pbias VDDA  VDDA  sg13_lv_pmos w=2.5u  l=2u   ng=1  ad=0.725p as=0.725p pd=5.58u ps=5.58u
XM4C  pbias pbias p4    VDDA  sg13_lv_pmos w=2.5u  l=0.5u ng=1  ad=0.725p as=0.725p pd=5.58u ps=5.58u
XR1   nres  VSS   VSS   rppd  w=1u l=112u                                                              $ sets I = dVgs / R

* Start-up
XMS1A nsa   VSS   VDDA  VDDA  sg13_lv_pmos w=0.15u l=30u  ng=1  ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weak pull-up, 5 x 30u long:
XMS1B nsb   VSS   nsa   VDDA  sg13_lv_pmos w=0.15u l=30u  ng=1  ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ tens of nA while running
XMS1C nsc   VSS   nsb   VDDA  sg13_lv_pmos w=0.15u l=30u  ng=1  ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMS1D nsd   VSS   nsc   VDDA  sg13_lv_pmos w=0.15u l=30u  ng=1  ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMS1E nsu   VSS   nsd   VDDA  sg13_lv_pmos w=0.15u l=30u  ng=1  ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMS2  nsu   nbias VSS   VSS   sg13_lv_nmos w=2u    l=2u   ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ ~1 uA once running, >4x the pull-up
XMK1  pbias nsu   nk    VSS   sg13_lv_nmos w=0.5u  l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ kick
XMK2  nk    pdb   VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ kick cut in PD

* Power-down clamps
XMP1  nbias PD    VSS   VSS   sg13_lv_nmos w=0.5u  l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP2  pbias pdb   VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP3  nsu   pdb   VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.5u ng=1  ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ sense reads 'not running'

* Output sinks
XMO1  o1    nbias VSS   VSS   sg13_lv_nmos w=20u   l=2u   ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u  $ 4 x XM1: 10 uA; 4 units as XM2
XMO1C o1c   nbias o1    VSS   sg13_lv_nmos w=20u   l=0.5u ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u  $ needs 0.15 V, pin >= 0.39 V
XMO2  o2    nbias VSS   VSS   sg13_lv_nmos w=20u   l=2u   ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u
XMO2C o2c   nbias o2    VSS   sg13_lv_nmos w=20u   l=0.5u ng=4  ad=5.8p   as=5.8p   pd=42.4u ps=42.4u
XSW1  IB1   pdb   o1c   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ PD cut: stack leaks 1/20
XSW2  IB2   pdb   o2c   VSS   sg13_lv_nmos w=2u    l=0.13u ng=1  ad=0.58p  as=0.58p  pd=4.58u ps=4.58u

* Input common mode
XMC   pc    pbias VDDA  VDDA  sg13_lv_pmos w=10u   l=2u   ng=4  ad=2.9p   as=2.9p   pd=22.3u ps=22.3u  $ 4 x XM4: 10 uA; ng 2 -> 4: drawn as 4 units of XM4 beside it
XMCC  VCMI  pbias pc    VDDA  sg13_lv_pmos w=10u   l=0.5u ng=4  ad=2.9p   as=2.9p   pd=22.3u ps=22.3u  $ ng 4 as XMC
XR2   VCMI  VSS   VSS   rppd  w=1u l=125u                                                              $ PTAT: 0.2 V at ss -40 C
XMD   nd    VCMI  VSS   VSS   sg13_lv_nmos w=5u    l=2u   ng=1  ad=1.45p  as=1.45p  pd=10.6u ps=10.6u  $ = XM1: takes over when hot,
XMDC  VCMI  VCMI  nd    VSS   sg13_lv_nmos w=5u    l=0.5u ng=1  ad=1.45p  as=1.45p  pd=10.6u ps=10.6u  $ holds VCMI under 0.3 V
XC1   VCMI  VSS   cap_cmim w=36.5u l=36.5u                                                            $ 2 pF, absorbs the Cs bottom plates

* Drawn (layout/pumod_bias.py): the wire loads come from the extraction.
.ends pumod_bias
