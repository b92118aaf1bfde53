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

The plan's budgets for each block are listed below beside what the first cut reaches. Figures
marked 'block bench' come from each block's own development bench, run outside the
configuration at the corner given; the others name their bench of `signoff/pumod.toml`.

| block | budget | first cut | run |
|---|---|---|---|
| pumod_ota | DC gain >= 60 dB at tt, >= 50 dB at every corner | 70.8 dB at tt 27 C; 66.6 dB worst (ss 125 C) | stab bench, every corner and temperature |
| pumod_ota | gain >= 50 dB with outputs 0.3 V per side off the common mode | 65.3 dB at tt; 44.9 dB at ss 125 C (open) | stab bench |
| pumod_ota | loaded unity-gain frequency >= 40 MHz at tt | 52.6 MHz (integrate phase, beta about 0.6) | stab bench, tt 27 C |
| pumod_ota | phase margin >= 65 deg, CMFB >= 55 deg | 65.6 deg and 63.6 deg worst (ss -40 C, OTA2 in hold) | stab bench |
| pumod_ota | tail about 50 uA, <= 150 uA per OTA | 50 uA tail, 126 uA per OTA at tt; 204 uA at ff 125 C (over) | block bench |
| pumod_ota | sleep <= 0.3 uA per OTA | 0.117 uA at ff 125 C | block bench |
| pumod_bias | <= 60 uA, within 2 % 0.6 us after PD falls | 33.3 uA at tt (53.5 uA at ff 125 C); 0.07 % at 0.6 us | start bench; block bench for the wake |
| pumod_bias | sleep <= 0.2 uA | 0.133 uA at ff 125 C | block bench |
| pumod_cmp | decision <= 20 ns for 1 mV at ss -40 C | 1.31 ns | block bench |
| pumod_cmp | offset sigma <= 10 mV, untrimmed | 4.9 mV (10 samples at tt) | block bench |
| pumod_cmp | sleep <= 0.15 uA | 0.091 uA at ff 125 C | block bench |
| pumod_clkgen | gap >= 1 ns at ff, dead time <= 8 ns at ss | 1.20 ns at ff, 7.05 ns at ss (measured with the header rail, since removed) | block bench |
| pumod_clkgen | sleep <= 0.3 uA | about 0.5 uA at ff 125 C without the header rail (over) | block bench of the first cut |
| pumod_int | settle to 0.1 % in 120 ns | 73.7 ns at tt -40 C, 53.7 ns at tt 125 C | settle bench, schematic |
| pumod_bootsw | (no budget; project row <= 1 kOhm) | 749 Ohm at ss -40 C, 1.14 V | switch bench |
| whole | 440 uA in all, against the 700 uA row | 269 uA from VDDA and 0.3 uA from VDDD, zero input | wake bench at tt, 4 to 14 us |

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
