*-------------------------------------------------------------------------------
* pumod_bootsw.spice  bootstrapped NMOS sampling switch
*-------------------------------------------------------------------------------
* While CK is high the gate rides about 0.86 VDDA above the input, so Ron stays
* low at mid-scale, where a transmission gate has no overdrive at ss -40 C.
.subckt pumod_bootsw IN OUT CK CKB VDDA VSS

* switch
* 2u: about 600 Ohm with 0.95 V of Vgs at ss; 1.6 ns with the 1 kOhm source and Cs
XMS OUT G IN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boost capacitor
* 200 fF against about 30 fF on G, wiring included, keeps 87 % of VDDA across
* the gate; 150 fF gave 1001 Ohm at ss -40 C once drawn (design notes, L1)
XCB TOP BOT cap_cmim w=11.5u l=11.5u

* charge phase: BOT to VSS, TOP to VDDA, G to VSS
XM1 BOT CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2 TOP G VDDA TOP sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the cascode keeps the pull-down inside VDDA while G is boosted
XM7 G VDDA GM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 GM CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* track phase: TOP onto G, BOT onto IN
XM3 G P TOP TOP sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4 BOT G IN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* P follows BOT while tracking, TOP while charging, so M3 sees at most VDDA
XM5 P CK BOT VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 P G TOP TOP sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wiring
* The cell is drawn (layout/pumod_bootsw.py), so its wiring comes from the
* extraction. Node P joins M5, M6 and the gate of M3; with only device
* capacitance on it, the loop of P and G that regenerates at P1D's rise made
* ngspice's Newton iterates run away to NaN (design notes, M2); drawn, P carries
* about 6 fF of wiring.
.ends pumod_bootsw
