*-------------------------------------------------------------------------------
* pumod.spice  second-order SC delta-sigma modulator, top level
*-------------------------------------------------------------------------------
.subckt pumod VDDA VDDD VSS CLK PD VINP VINN VREFP VREFN DOUT DVALID

* bias and clocks
XBIAS VDDA VSS PD IB1 IB2 VCMI pumod_bias
XCLK  VDDA VSS PD RST CLK Y YB P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB
+ CIS CIX COS COX pumod_clkgen

* loop
XINT1 VDDA VSS PD RST IB1 VCMI VINP VINN VREFP VREFN
+ P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB CIS CIX COS COX OUT1P OUT1N pumod_int
* second integrator's chopper held straight
XINT2 VDDA VSS PD RST IB2 VCMI OUT1P OUT1N VREFP VREFN
+ P1 P1B P1D P1DB P2 P2B D2P D2PB D2N D2NB VDDA VSS VDDA VSS OUT2P OUT2N pumod_int
XCMP  VDDA VSS P1 OUT2P OUT2N Y YB pumod_cmp

* wake-up controller, on VDDD, with its own clock buffer
* The buffer keeps the controller's five clock pins off the CLK pin, which
* then drives one inverter of the clock generator and this buffer.
XCKB  CLKD CLK VDDD VSS sg13g2_buf_1
XCTRL CLKD PD Y RST DVALID DOUT VDDD VSS pumod_ctrl

* wiring between blocks
XWIP VINP  VSS cparasitic c=20f
XWIN VINN  VSS cparasitic c=20f
XW1P OUT1P VSS cparasitic c=10f
XW1N OUT1N VSS cparasitic c=10f
XW2P OUT2P VSS cparasitic c=10f
XW2N OUT2N VSS cparasitic c=10f
XWVC VCMI  VSS cparasitic c=20f
XWB1 IB1   VSS cparasitic c=10f
XWB2 IB2   VSS cparasitic c=10f
XWY  Y     VSS cparasitic c=10f
XWYB YB    VSS cparasitic c=10f
XWRS RST   VSS cparasitic c=15f
XWP1 P1    VSS cparasitic c=20f
XWQ1 P1B   VSS cparasitic c=20f
XWD1 P1D   VSS cparasitic c=20f
XWE1 P1DB  VSS cparasitic c=20f
XWP2 P2    VSS cparasitic c=20f
XWQ2 P2B   VSS cparasitic c=20f
XWDP D2P   VSS cparasitic c=15f
XWEP D2PB  VSS cparasitic c=15f
XWDN D2N   VSS cparasitic c=15f
XWEN D2NB  VSS cparasitic c=15f
XWCS CIS   VSS cparasitic c=15f
XWCX CIX   VSS cparasitic c=15f
XWOS COS   VSS cparasitic c=15f
XWOX COX   VSS cparasitic c=15f
.ends pumod
