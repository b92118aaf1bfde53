*-------------------------------------------------------------------------------
* pumod_bootsw.spice  bootstrapped NMOS sampling switch
*-------------------------------------------------------------------------------
* While CK is high the gate rides about 0.86 VDDA above the input, so Ron stays
* low at mid-scale, where a transmission gate has no overdrive at ss -40 C.
.subckt pumod_bootsw IN OUT CK CKB VDDA VSS

* switch
* 2u: about 600 Ohm with 0.95 V of Vgs at ss; 1.6 ns with the 1 kOhm source and Cs
XMS OUT G IN VSS sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* boost capacitor
* 150 fF against about 25 fF on G keeps 86 % of VDDA across the gate
XCB TOP BOT cap_cmim w=10u l=10u

* charge phase: BOT to VSS, TOP to VDDA, G to VSS
XM1 BOT CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM2 TOP G VDDA TOP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* the cascode keeps the pull-down inside VDDA while G is boosted
XM7 G VDDA GM VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM8 GM CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* track phase: TOP onto G, BOT onto IN
XM3 G P TOP TOP sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM4 BOT G IN VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
* P follows BOT while tracking, TOP while charging, so M3 sees at most VDDA
XM5 P CK BOT VSS sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM6 P G TOP TOP sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* wiring
* P joins M5, M6 and the gate of M3. With only device capacitance on it, the
* loop of P and G that regenerates at P1D's rise made ngspice's Newton iterates
* run away to NaN (design notes, M2).
XWG G   VSS cparasitic c=3f
XWT TOP VSS cparasitic c=3f
XWB BOT VSS cparasitic c=3f
XWP P   VSS cparasitic c=3f
.ends pumod_bootsw
