# PUMOD

PUMOD is a duty-cycled, second-order, fully differential switched-capacitor delta-sigma
modulator for the sensor front end of an industrial or automotive monitoring chip, built as a
hard macro in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd, sg13g2_stdcell). It turns a ±0.5 V
differential input about 0.6 V into a 1-bit stream at 2.56 MHz (OSR 128 over a 10 kHz band)
and is converting within 2 us of power-down release. Supply 1.14 to 1.26 V, -40 to 125 C.

The circuits are hand-written SPICE for ngspice, one cell a file in `cells/`; the wake-up
controller is synthesisable SystemVerilog in `rtl/`, mapped to sg13g2_stdcell by Yosys and
simulated as its gates at transistor level.

## 1. Results

RESULTS_TABLE

## 2. Block diagram

```
          VREFP VREFN                    VREFP VREFN
            |     |                        |     |
 VINP --[ pumod_int ]--OUT1P/N--------[ pumod_int ]--OUT2P/N--[ pumod_cmp ]--Y/YB--+
 VINN --[  x1/2     ]                 [  x1/2     ]           StrongARM + SR       |
          ^  DAC from Y/YB              ^  DAC from Y/YB          ^ P1             |
          +-----------------------------+-------------------------+----------------+
 PD ---->[ pumod_bias ]     beta multiplier, rppd, start-up: IB1, IB2, VCMI
 CLK --->[ pumod_clkgen ]   P1 P1D P2 and the gated DAC phases D2P, D2N
 CLK,PD,Y->[ pumod_ctrl ]   RST to both integrators, DVALID, DOUT
```

Each integrator (`pumod_int`) samples its input on Cs = 1 pF through a bootstrapped switch
(`pumod_bootsw`) with its bottom plate at VCMI, then integrates onto Ci = 2 pF (gain 1/2)
while the top plate goes to VREFP or VREFN as Y selects. The OTA (`pumod_ota`) is a
PMOS-input folded cascode with gain-boosted NMOS cascodes and switched-capacitor
common-mode feedback that refreshes from VREFP and VREFN, so the block has no VCM pin.

## 3. Ports

The ports of `pumod` (`cells/pumod.spice`) are listed below.

| port | direction | function |
|---|---|---|
| VDDA | supply | analog blocks and clock generator, 1.14 to 1.26 V |
| VDDD | supply | controller, at the level of VDDA |
| VSS | supply | common ground |
| CLK | input | 2.56 MHz, 50 % duty; held low while PD is high |
| PD | input | power-down, active high, asynchronous; must be high until VDDA and VDDD are both valid |
| VINP, VINN | input | 0.6 V common mode, ±0.5 V differential full scale |
| VREFP, VREFN | input | 0.85 V and 0.35 V; full scale is VREFP - VREFN |
| DOUT | output | the bit (1 = positive), changes on CLK falling edges, 0 until DVALID |
| DVALID | output | high from the end of the start-up mask until PD rises |

PD is the controller's only reset, so it must be held high while the supplies ramp. With PD
held low through a supply ramp the flip-flops may come up in any state, and DVALID could be
high before the integrators were reset. A power-on reset for a tied-low PD is not built.

After PD falls, the release is synchronised by two flip-flops. RST falls on the 3rd CLK rising
edge and DVALID rises on the 4th (1.37 us after PD falls when the first edge comes half a
period after the release).

## 4. Use

The project needs `signoff`, the project's sign-off command, which is installed on the
build machines with ngspice, Yosys and the IHP SG13G2 kit. Only a last line of SIGNOFF PASS
from `signoff run` is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending` with its reason.

The main job, the whole modulator at transistor level converting +0.25 of full scale at the
typical corner, printing the ones density:

    make convert

The tests of the measurement code:

    make test

Other targets: `make all` (the controller's gate netlist under `build/`), `make wake`,
`make settle`, `make stab`, `make start`, `make switch`, `make powerup` (one bench at tt),
and `make signoff` (every check at every corner). `.ci/run` installs what it uses, builds
from source, runs the tests and `signoff run` on each configuration in `signoff/`.

## 5. Benches

The benches are plain ngspice decks in `benches/`; their post scripts in `pumod/` read the
raw files. Every input comes through a real source impedance (inputs 1 kOhm, references
100 Ohm, CLK and PD 50 Ohm with 1 ns edges), and DOUT and DVALID are loaded with 20 fF.

BENCH_TABLE

## 6. First cut against the budgets

BUDGET_TABLE

## 7. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top level `pumod.spice` |
| rtl/ | the wake-up controller |
| scripts/ | the writer of the controller's SPICE gate netlist |
| benches/ | ngspice decks |
| pumod/ | measurement code: raw-file reader, edges, ones density, settling |
| tests/ | tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| docs/ | design notes and the review table |
