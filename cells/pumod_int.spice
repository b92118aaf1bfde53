*-------------------------------------------------------------------------------
* pumod_int.spice  bottom-plate switched-capacitor integrator, gain 1/2
*-------------------------------------------------------------------------------
* Node names per side (p, n): a = input plate of Cs, g = OTA-side plate of Cs,
* x = OTA input (virtual ground). The MIM's top plate (first pin) faces the OTA.
* Junction areas are the drawn ones (layout/pumod_int.py): one-finger devices
* with 0.34 um source and drain. The cell is drawn, so its wire loads come from
* the extraction and no estimate stands here.
* Ron figures are for ss, -40 C, 1.14 V, from a 1u/0.13u device: NMOS 1.7 kOhm at
* 0.25 V, 3.0 kOhm at 0.35 V, 245 kOhm at 0.6 V; PMOS 5.1 kOhm at 0.85 V.

.subckt pumod_int VDDA VSS PD RST IB VCMI VINP VINN VREFP VREFN
+ P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB CIS CIX COS COX OUTP OUTN

* amplifier
* The P side's virtual ground is the inverting input, so that OUTP follows VINP:
* charge taken from XP in P2 raises the output that Ci ties to it.
XOTA VDDA VSS PD IB XN XP OUTP OUTN P1 P1B P2 P2B VREFP VREFN CIS CIX COS COX pumod_ota

* input switches, bootstrapped
XSWP VINP AP P1D P1DB VDDA VSS pumod_bootsw
XSWN VINN AN P1D P1DB VDDA VSS pumod_bootsw

* sampling capacitors, 4 x 250 fF per side
XCSP1 GP AP cap_cmim w=12.85u l=12.85u
XCSP2 GP AP cap_cmim w=12.85u l=12.85u
XCSP3 GP AP cap_cmim w=12.85u l=12.85u
XCSP4 GP AP cap_cmim w=12.85u l=12.85u
XCSN1 GN AN cap_cmim w=12.85u l=12.85u
XCSN2 GN AN cap_cmim w=12.85u l=12.85u
XCSN3 GN AN cap_cmim w=12.85u l=12.85u
XCSN4 GN AN cap_cmim w=12.85u l=12.85u

* integrating capacitors, 8 x 250 fF per side
XCIP1 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP2 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP3 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP4 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP5 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP6 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP7 XP OUTP cap_cmim w=12.85u l=12.85u
XCIP8 XP OUTP cap_cmim w=12.85u l=12.85u
XCIN1 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN2 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN3 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN4 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN5 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN6 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN7 XN OUTN cap_cmim w=12.85u l=12.85u
XCIN8 XN OUTN cap_cmim w=12.85u l=12.85u

* early switches, OTA side
* 2u: 850 Ohm at VCMI, 1.7 ns with Cs; small, so little charge to inject
XM1P GP P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM1N GN P1 VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2P GP P2 XP   VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM2N GN P2 XN   VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* reference switches, selected by the decision
* PMOS 6u: 850 Ohm at VREFP; NMOS 4u: 760 Ohm at VREFN
XM3P AP D2PB VREFP VDDA sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4P AP D2N  VREFN VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3N AN D2NB VREFP VDDA sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM4N AN D2P  VREFN VSS  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset
* outputs shorted through a transmission gate: at 0.6 V both halves are weak
* at ss -40 C, so 6u each gives about 13 kOhm, 40 ns with Ci
XIRST RSTB RST VDDA VSS sg13g2_inv_1
XM5N OUTP RST  OUTN VSS  sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM5P OUTP RSTB OUTN VDDA sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* OTA inputs held at VCMI, so each Ci keeps only its common-mode charge
XM6P XP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6N XN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends pumod_int
