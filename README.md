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

PUMOD is not signed off. The whole modulator, every analog block as transistors, the first
integrator (chopped at fs/2), the bias and the clock generator drawn and extracted, and the
controller as its gates, converts +0.25 FS to a ones density of 0.625 at tt, 0.61875 at ss,
0.63125 at ff and 0.61875 to 0.63125 in the five mismatch samples, drawing 311.9 uA at tt,
and wakes with RST on the 3rd and DVALID on the 4th CLK edge at every corner. The chopped
first integrator's input-referred offset is 0.26 to 0.91 mV in five mismatch samples at tt,
against the 1.0 mV row (0.41 to 1.09 mV with the chopper held). The real-number model, with
its parameters from block runs at the corner, agrees with the transistors on the convert
input (0.625 at tt) and gives a peak SNDR of 78.66 dB at ss 125 C and 80.87 dB at ss -40 C
against the 76 dB resolution row; before the chopper it gave 77.10 and 78.66 dB (model bench
on 65fc26f, section 11). The OTA's gain at full swing (ss 125 C) and the power-on reset stand
in `signoff/pending`, with the planted fault ota_pair_width as a listed miss; so does the
on-chip sinc3 decimator, later work of the specification, which is not built, with its five
rows (its bench, reset test and stock-flow run). The datasheet is `doc/datasheet.md`.

The table is the specification table of `signoff/pumod.toml` in the CI run of 2026-12-25 on
a clean clone of commit 28473fb (`.ci/run` with an empty HOME, 8 cores, the shared lock
beside the clone; 114.5 minutes of wall time, 547 CPU minutes, section 5), which ended
SIGNOFF OPEN for `signoff/pumod.toml` and SIGNOFF PASS for `signoff/pumod_int.toml`, exit 0.
Every figure in it is the same to the last printed digit as in the CI run of the same day on
002fab7 (82.0 minutes, 385 CPU minutes), which the other sections name; 28473fb adds the
decimator's five rows, not measured since the decimator is not built, and gives each layout
build a temporary folder of its own (design review, R34). In both runs, of the six
planted faults five were caught: chop_output_phase by the offset row (20.4 to 74.3 mV),
ota_pair_width_sndr by the resolution row (41.2 dB at ss 125 C), no_startup, ctrl_dvalid_early
and, in the drawn cells, int_ci_swapped by LVS; ota_pair_width is the listed miss. The CI run
of the same day on a5651de, which differs only in how the stab deck writes the lesser of two
figures and in the chop lag row's limit (0.1 ns there, 0.5 ns here; design notes, H11), gave
every figure the same to the last printed digit (81.6 minutes, 383 CPU minutes).
'met on the schematic' is signoff's word for a row whose bench holds some cell that is not
drawn (the comparator, the OTA in the stab and model benches, the controller, or a kit cell
that drives the bench); every bench runs the extraction of each drawn cell it instantiates
(integrator, bootstrapped switch, bias, clock generator).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake: bias current 2.0 us after PD falls, off its final value | at most 2 | 0.0026596 | % | ss | 0.00010826 | 0.0026596 | met on the schematic |
| Wake: first integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.7967 | mV | ss | 0.036234 | 1.7967 | met on the schematic |
| Wake: second integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.2231 | mV | ss | 0.10214 | 1.2231 | met on the schematic |
| Wake: DVALID rises within 2.0 us of PD falling (converting within 2 us) | at most 2 | 1.3679 | us | ss | 1.3675 | 1.3679 | met on the schematic |
| Wake within 1.0 us (stretch): bias current 1.0 us after PD falls, off its final value | at most 2 | 0.031186 | % | ss | 0.020224 | 0.031186 | met on the schematic (stretch) |
| Wake within 1.0 us (stretch): first integrator output common mode 1.0 us after PD falls | at most 10 | 17.255 | mV | ss | 12.381 | 17.255 | missed on the schematic (stretch) |
| Wake within 1.0 us (stretch): second integrator output common mode 1.0 us after PD falls | at most 10 | 17.88 | mV | ss | 12.784 | 17.88 | missed on the schematic (stretch) |
| Convert at typical: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.625 |  | tt | 0.625 | 0.625 | met on the schematic |
| Convert at every corner: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.61875 |  | ss | 0.61875 | 0.63125 | met on the schematic |
| Convert under mismatch: five fixed-seed samples at typical, each within the limits | at least 0.6, at most 0.65 | 0.63125 |  | tt sample 1 | 0.61875 | 0.63125 | met on the schematic |
| Stability: DC gain of the first integrator's OTA | at least 50 | 66.804 | dB | ss temp=125 | 66.804 | 72.771 | met on the schematic |
| Stability: DC gain of the second integrator's OTA | at least 50 | 66.804 | dB | ss temp=125 | 66.804 | 72.771 | met on the schematic |
| Stability: loaded phase margin of the first integrator's OTA | at least 60 | 90.998 | deg | ff temp=-40 | 90.998 | 98.698 | met on the schematic |
| Stability: loaded phase margin of the second integrator's OTA | at least 60 | 70.444 | deg | ss temp=-40 | 70.444 | 77.959 | met on the schematic |
| Stability: phase margin of the first OTA's common-mode loop | at least 45 | 70.161 | deg | ss temp=-40 | 70.161 | 86.622 | met on the schematic |
| Stability: phase margin of the second OTA's common-mode loop | at least 45 | 63.916 | deg | ss temp=-40 | 63.916 | 83.282 | met on the schematic |
| Start-up: bias reference current 30 us after a 10 us supply ramp (a zero-current state reads near 0) | at least 1 | 6.2927 | uA | ss temp=-40 | 6.2927 | 16.014 | met |
| Start-up: bias reference current 10 us after the ramp, off its value at 30 us | at most 2 | 0 | % | tt temp=-40 | 0 | 0 | met |
| Sleep: VDDA current with PD high and the clock low, from a transient | at most 2 | 1.8843 | uA | ff | 1.8843 | 1.8843 | met on the schematic |
| Power: active supply current, VDDA plus VDDD, averaged over the convert record | at most 700 | 311.92 | uA | tt | 311.92 | 311.92 | met on the schematic |
| Resolution: peak SNDR of the model in the 10 kHz band | at least 76 | 78.66 | dB | ss temp=125 | 78.66 | 80.871 | met on the schematic |
| Resolution (stretch): peak SNDR of the model in the 10 kHz band | at least 82 | 78.66 | dB | ss temp=125 | 78.66 | 80.871 | missed on the schematic (stretch) |
| Model: ones density at +0.25 FS over 160 cycles after DVALID, at typical | at least 0.6, at most 0.65 | 0.625 |  | tt | 0.625 | 0.625 | met on the schematic |
| Controller: failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: violations after detailed routing in the stock sg13g2 flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 155.3 | ns | tt | 155.3 | 155.3 | met |
| Controller: worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.1221 | ns | tt | 0.1221 | 0.1221 | met |
| Decimator: flagged words that differ from the reference sinc3, words missing and strobes extra, in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Decimator: outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Decimator: violations after detailed routing in the stock sg13g2 flow | at most 0 |  |  |  |  |  | not measured |
| Decimator: worst setup slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator: worst hold slack at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sampling switch: worst bootstrapped on-resistance over 0.3 to 0.9 V input | at most 1000 | 814.74 | Ohm | ss | 580.9 | 814.74 | met on the schematic |
| OTA: DC gain with the outputs 0.3 V per side off the common mode | at least 50 | 43.401 | dB | ss temp=125 | 43.401 | 70.314 | missed on the schematic |
| Power-up: DVALID stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: DOUT stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: RST stays asserted from 90 % of VDDD until PD falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: DVALID rises within 2.0 us of PD falling after the ramp | at most 2 | 1.3678 | us | ss | 1.3675 | 1.3678 | met on the schematic |
| Wake: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Wake: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Power-up: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Power-up: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Clock: least non-overlap gap between the phase groups' last edges, at 50 % of VDDA | at least 1 | 1.378 | ns | ff temp=-40 | 1.378 | 2.816 | met on the schematic |
| Clock: longest dead time from a group's first turn-off to the other's last turn-on | at most 8 | 7.0467 | ns | ss temp=125 | 3.4747 | 7.0467 | met on the schematic |
| Clock: chopper edges while RST is asserted, and toggles missed or not clean after it falls | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| Clock: least time both input chopper gates are low at a toggle, at 50 % of VDDA | at least 0.5 | 0.93117 | ns | ff temp=-40 | 0.93117 | 1.9081 | met on the schematic |
| Clock: least time both output chopper gates are high at a toggle, at 50 % of VDDA | at least 0.5 | 0.83176 | ns | ff temp=-40 | 0.83176 | 1.6952 | met on the schematic |
| Clock: least time from P1's fall to the first chopper gate leaving its rail, at a toggle | at least 0.1 | 0.23122 | ns | ff temp=-40 | 0.23122 | 0.49176 | met on the schematic |
| Clock: least time from the last chopper gate reaching its rail, at a toggle, to P2's rise | at least 0.5 | 0.65377 | ns | ff temp=-40 | 0.65377 | 1.3611 | met on the schematic |
| Chopped first integrator: input-referred offset with the chopper running, in each mismatch sample | at most 1 | 0.90847 | mV | tt sample 4 | 0.26451 | 0.90847 | met on the schematic |

The settle row stands on the drawn integrator alone, in `signoff/pumod_int.toml` (section 9);
its table in the same run is:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settle: extracted first integrator, full-scale step to 0.1 %, worse of both step directions | at most 120 | 83.546 | ns | ss temp=-40 | 53.026 | 83.546 | met |

The OTA's gain at full swing is judged with each output 0.3 V off the common mode, 0.6 V
differential. The model bench prints the largest differential output of each integrator at
the amplitude of the peak SNDR beside the OTA's measured swing, where its gain falls to 20 dB
(same CI run):

| corner | ota_swing_gain (0.3 V a side) | amplitude of the peak | first integrator's largest output | second integrator's largest output | OTA swing (model) |
|---|---|---|---|---|---|
| ss -40 C | 66.03 dB | -4 dBFS | 0.754 V (0.38 V a side) | 0.656 V (0.33 V a side) | 0.96 V |
| ss 125 C | 43.40 dB (missed) | -2 dBFS | 0.785 V (0.39 V a side) | 0.820 V (0.41 V a side), at the swing | 0.82 V |
| tt 27 C | (tt -40 C 68.89 dB, tt 125 C 50.59 dB) | -3 dBFS | 0.764 V (0.38 V a side) | 0.709 V (0.35 V a side) | 0.94 V |

Both integrators swing beyond the 0.3 V a side of the row, and at ss 125 C the second reaches
the OTA's swing at the peak: the model carries the gain that the OTA has there through its
measured transfer (design review, R21), and that distortion, not the noise, sets the peak
SNDR at ss 125 C (section 11).

## 2. Block diagram

```
          VREFP VREFN                    VREFP VREFN
            |     |                        |     |
 VINP --[ pumod_int ]--OUT1P/N--------[ pumod_int ]--OUT2P/N--[ pumod_cmp ]--Y/YB--+
 VINN --[  x1/2     ]                 [  x1/2     ]           StrongARM + SR       |
        [ chopped   ]                 [ chopper   ]                                |
        [ at fs/2   ]                 [ straight  ]                                |
          ^  DAC from Y/YB              ^  DAC from Y/YB          ^ P1             |
          +-----------------------------+-------------------------+----------------+
          ^ CIS CIX COS COX
 PD ---->[ pumod_bias ]     beta multiplier, rppd, start-up: IB1, IB2, VCMI
 CLK --->[ pumod_clkgen ]   P1 P1D P2, the gated DAC phases D2P, D2N, and the
                            chop phases CIS, CIX (input) and COS, COX (output)
 CLK,PD,Y->[ pumod_ctrl ]   RST to both integrators and the chop flip-flop, DVALID, DOUT
```

Each integrator (`pumod_int`) samples its input on Cs = 1 pF through a bootstrapped switch
(`pumod_bootsw`) with its bottom plate at VCMI, then integrates onto Ci = 2 pF (gain 1/2)
while the top plate goes to VREFP or VREFN as Y selects. The OTA (`pumod_ota`) is a
PMOS-input folded cascode with gain-boosted NMOS cascodes and switched-capacitor
common-mode feedback that refreshes from VREFP and VREFN, so the block has no VCM pin.
The first integrator's OTA is chopped at fs/2 (section 11): an input chopper between the
virtual grounds and the input pair's gates and an output chopper between the folding nodes
and the NMOS cascodes' sources swap the pair and the folding sinks together once a period,
between P1's and P1D's falls, so that their offset and flicker noise leave the band. The
second integrator uses the same OTA cell with its chopper tied straight.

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

On a machine with those tools and nothing else set up, a clean clone needs two commands. The
tests of the measurement code and of the layout build (six builds at once, each in a
temporary folder of its own):

    make test

and the main job, the whole modulator at transistor level converting +0.25 of full scale at
the typical corner, printing the ones density:

    make convert

Both first make what they use: `build/venv`, a Python virtual environment that sees the
system's packages, where pip finds or installs the pinned packages of `requirements.txt`
(NumPy for the measurement code in `pumod/`, pytest for its tests, matplotlib for the
datasheet's plots); the controller's gate
netlist under `build/ctrl`; and the drawn cells under `build/layout` (KLayout's Python,
`$PYTHON_EXE`, with IHP's PCells). The convert run takes 30 minutes on one
core in the CI run on 002fab7 (46 minutes at tt in the run on 28473fb, section 5) and prints `ones_density` (0.625 at tt, section 1) with the mean supply current `idd_ua`.

Other targets: `make all` (everything above), `make layout`, `make wake`, `make settle`,
`make stab`, `make start`, `make switch`, `make powerup`, `make clkgap`, `make offset` (one bench at tt; offset in its five mismatch samples),
`make model` (the model bench at tt and ss), `make ctrl-bench` (the controller's bench and
reset test), `make flow` (the controller through the stock OpenROAD flow), `make signoff`
(every check at every corner), and, outside CI, `make crossings` (section 8), `make
convert-fs` (the convert bench at -0.25 FS and 0 FS at tt) and `make plots` (the datasheet's
plots from the folders of one model run and one wake run). `.ci/run` installs what
it uses, builds from source, runs `make test` and `signoff run` on each configuration in
`signoff/`.

## 5. Benches

The benches are plain ngspice decks in `benches/`; their post scripts in `pumod/` read the
raw files. Every input comes through a real source impedance (inputs 1 kOhm, references
100 Ohm, CLK and PD 50 Ohm with 1 ns edges), and DOUT and DVALID are loaded with 20 fF.

The benches of `signoff/pumod.toml` are listed below with what they run and the wall time of
one run at tt in the CI run on 002fab7 (from the times of the first and last files that the
run wrote in its folder; section 5 gives the slower run on 28473fb), one ngspice thread a
run, with eight runs sharing the 8 cores of this build machine. Every bench that
instantiates the integrator runs its extraction.

| bench | what it runs | figures | time at tt |
|---|---|---|---|
| wake | whole modulator, PD high for 2 us, then released, to 14 us; input at zero | sleep_ua, dvalid_us, rst_edges, dvalid_edges, bias_err_pct, cm1/cm2_err_mv at 2.0 us and 1.0 us | 6.8 min |
| convert | whole modulator, PD released at 0.1 us, +0.25 FS DC, 160 cycles after DVALID (64.3 us) | ones_density, idd_ua | 30.3 min |
| stab | pumod_ota with its chopper switches in both phase configurations of each integrator, the first OTA in both chopper states, Tian probes, 1 GH operating-point paths | ota1/2_gain_db, ota1/2_pm_deg, cmfb1/2_pm_deg, ota_gain_swing_db | 71 and 43 s (-40 C and 125 C) |
| start | pumod_bias alone, VDDA ramped 0 to vdd in 10 us with PD low, to 40 us | ibias_ua, ibias_err_pct | 3 and 3 s (-40 C and 125 C) |
| switch | the bootstrapped switch holding 10 mV at inputs 0.3 to 0.9 V | ron_max_ohm | 2 s |
| powerup | whole modulator, VDDA and VDDD ramped in 10 us with PD high, released at 12 us | dvalid_early, dout_early, rst_low_early, dvalid_us, rst_edges, dvalid_edges | 2.0 min |
| offset | the drawn first integrator with the clock generator, the bias and a second integrator as its load, at zero input, Y toggled every period by a flip-flop; the chopper held through the clock generator's RST for eight periods, then running; five fixed-seed mismatch samples at tt | chop_offset_mv, held_offset_mv (input-referred, from the output's drift over an even number of periods) | 6.2 to 6.3 min a sample |
| clkgap | whole modulator, a few clock periods after the release: the clock generator with its real loads | gap_min_ns, dead_max_ns, and at each of five chop toggles chop_break_min_ns, chop_make_min_ns, chop_lead_min_ns, chop_lag_min_ns, chop_faults (both temperature ends) | 2.1 and 2.0 min (-40 C and 125 C) |
| model (command) | block runs of the OTA, integrator and comparator at the corner, then the real-number model in Icarus on the convert input and a tone sweep, sinc3 and FFT (section 10) | sndr_peak_db, ones_density, int1/int2_peak_v, the block figures | 1.2 min |
| ctrl (command) | the controller's self-checking bench around the model (1,395 checks) and its reset test on the RTL and the gate netlist, in Icarus | failures, unknown_outputs | 1 s |
| flow (command) | the controller through the stock OpenROAD flow for sg13g2, then OpenSTA at the slow and fast corners with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns | 44 s |

Whole-circuit decks ramp the supplies from 0 in 20 ns with PD high and start with `uic`, so
every run starts from a known state. Their supply, PD and CLK sources
(`benches/supply_release.inc`, `benches/clock.inc`) carry step-control corners on their
straight segments. Every corner of a PWL source is a breakpoint, after which ngspice
restarts with a short step, so each CLK edge and the 8 ns of switching after it (corners
0.25 ns apart) are taken in steps of at most about 0.1 ns, while a 5 ns maximum step serves
the rest of the period. Without them a Newton iterate of the kit's PSP model ran away
at a clock edge and the run stopped with NaN (design notes, M2). The wake, convert and clkgap
decks use trapezoidal integration at reltol 1e-3, and the powerup deck gear at reltol 1e-3.
The settle bench (gear at reltol 1e-4, a 1 ns maximum step and step-control corners 0.25 ns
apart through each 1 ns edge of its sources and the 8 ns after it) runs in
`signoff/pumod_int.toml` alone, on the drawn integrator (section 9).

The CI run on 28473fb named in section 1 took 114.5 minutes of wall time on 8 cores and 547
CPU minutes in all (user and system time of `.ci/run` and everything it started, from
`/usr/bin/time`): 62 minutes for the rows of `signoff/pumod.toml`, 46 for its planted faults
and about 5 for `signoff/pumod_int.toml`. Its decks are those of 002fab7 and its figures the
same to the last printed digit, but every long run took about 1.4 times as long: the eight
convert runs 43 to 50 minutes each, the wake runs 8 to 9 and the offset row's clean samples 8
to 9 (6.2 to 6.3 on 002fab7), and the fault chop_output_phase's samples 8 to 19. The layout
build test that 28473fb adds takes about 4 s and 19 CPU seconds. Why the runs were slower was
not examined; the machine read 8 cores, one thread a core, and no other run of this project
was started during it. That leaves 5.5 minutes of the 120.

The CI run on 002fab7 took 82.0 minutes of wall time on 8 cores and 385 CPU minutes:
43 minutes for the rows of `signoff/pumod.toml`, 34 for its planted faults and 4 for
`signoff/pumod_int.toml`. The eight convert runs took 29 to 34 minutes each. The planted fault
chop_output_phase reruns the offset row's five mismatch samples, two at a time, and they took
13 to 13.5 minutes each with the fault in (the clean runs 6.2 to 6.3 minutes), so that fault
sets the faults check's wall time. The CI run on a5651de took 81.6 minutes and 383 CPU
minutes; in its last minutes it shared the machine with a crossings run. The CI run on
20c876a, before the chopper, took 78.0 minutes and 546 CPU minutes, its convert runs 56 to 62
minutes each, and the CI run on 9590164 73.2 minutes and 529 CPU minutes. The convert decks'
step control is the same in all of them and the chopper adds eight transistors to the first
OTA; why the convert runs took about half as long since the chopper was not examined, so the
drop in CPU minutes is not claimed for the design. This build machine reads 8 cores
(`nproc`), so CI has finished within 120 minutes, the last time with 5.5 minutes to spare;
385 to 547 CPU minutes are far over the 200 that review finding R18 asks for, and a 2-core
machine of this speed would need at least 3.2 to 4.6 hours.
Tried and taken back (design notes, sections 3 and 9): chgtol 1e-13, which once moved the
controller two stages on one clock edge; a 10 ns maximum step and reltol 2e-3, each of which
changed a ones density; corners 0.5 ns apart after each clock edge, which stopped at the first
edge; the clock generator's delay cells as RC stages, whose last switching at ss -40 C fell
past the corners' window so that the convert run stopped; and a Johnson release count, with
which the model bench hung. The corners after each clock edge, which hold nine tenths of a
convert run's Newton iterations, are what keeps the runs from stopping (design notes, M2).
R18 stays open.

## 6. First cut against the budgets

The plan's budgets for each block are listed below beside what the first cut reaches. Figures
marked 'block bench' come from each block's own development bench, run outside the
configuration at the corner given; the others name their bench of `signoff/pumod.toml`.

| block | budget | first cut | run |
|---|---|---|---|
| pumod_ota | DC gain >= 60 dB at tt, >= 50 dB at every corner | 66.80 (ss temp=125) worst | stab bench, every corner and both temperature ends |
| pumod_ota | gain >= 50 dB with outputs 0.3 V per side off the common mode | 43.40 (ss temp=125) worst (open; design notes, A7) | stab bench |
| pumod_ota | loaded unity-gain frequency >= 40 MHz at tt | 52.6 MHz (integrate phase, beta about 0.6), first cut before the sinks were raised to the tail (A9); 40.5 to 45.5 MHz at ss after it | stab bench |
| pumod_ota | phase margin >= 65 deg, CMFB >= 55 deg | 70.44 (ss temp=-40) deg and CMFB 63.92 (ss temp=-40) deg worst (OTA2) | stab bench |
| pumod_ota | tail about 50 uA, <= 150 uA per OTA | 50 uA tail; 126 uA per OTA at tt in the first cut, about 20 uA more since the sinks equal the tail (A9; not measured on the OTA alone) | block bench of the first cut |
| pumod_ota | sleep <= 0.3 uA per OTA | 0.117 uA at ff 125 C | block bench |
| pumod_bias | <= 60 uA, within 2 % 0.6 us after PD falls | 33.3 uA at tt (53.5 uA at ff 125 C); 0.07 % at 0.6 us | start bench; block bench for the wake |
| pumod_bias | sleep <= 0.2 uA | 0.133 uA at ff 125 C | block bench |
| pumod_cmp | decision <= 20 ns for 1 mV at ss -40 C | 1.31 ns | block bench |
| pumod_cmp | offset sigma <= 10 mV, untrimmed | 4.9 mV (10 samples at tt) | block bench |
| pumod_cmp | sleep <= 0.15 uA | 0.091 uA at ff 125 C | block bench |
| pumod_clkgen | gap >= 1 ns at ff, dead time <= 8 ns at ss | gap 1.378 (ff temp=-40) ns least, dead time 7.047 (ss temp=125) ns most | clkgap bench, in the whole modulator |
| pumod_clkgen | chop logic: sleep <= 0.2 uA at ff 125 C; every chop edge between P1's fall and P2's rise | 0.192 uA at ff 125 C; break 0.931 ns, make 0.832 ns, lead 0.231 ns, lag 0.654 ns least (ff temp=-40) | block bench of the chop logic before it was drawn; clkgap bench |
| pumod_clkgen | sleep <= 0.3 uA | about 0.5 uA at ff 125 C without the header rail (over) | block bench of the first cut |
| pumod_int | settle to 0.1 % in 120 ns | 59.5 ns at ss -40 C on the schematic (design notes, A9); 53.03 to 83.55 ns on the extracted integrator (chopped), bias and clock generator, worst at ss -40 C (35.73 to 68.62 ns before the chopper, CI run on 20c876a) | settle bench, schematic (block bench) and extracted (`signoff/pumod_int.toml`) |
| pumod_bootsw | (no budget; project row <= 1 kOhm) | 601.9 (tt), 814.7 (ss), 580.9 (ff) Ohm | switch bench, drawn and extracted |
| whole | 440 uA in all, against the 700 uA row | 311.9 (tt) uA, VDDA plus VDDD, at +0.25 FS | convert bench at tt, ss and ff |

## 7. Files

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top level `pumod.spice` |
| rtl/ | the wake-up controller |
| model/ | the real-number model of the loop (`pumod_model.sv`) and its bench, the controller's self-checking bench and its reset test |
| flow/ | the controller's settings for the stock OpenROAD flow (sg13g2) and its constraints |
| layout/ | the drawn cells: one klayout.db script a cell (`pumod_int.py` with `pumod_ota.py` and `pumod_bootsw.py`, `pumod_bias.py`, `pumod_clkgen.py`), and `plot.py`, which draws the layout pictures in `doc/img/` from the GDS |
| scripts/ | the writer of the controller's SPICE gate netlist; `crossings.py`, the crossings run of section 8; `ctrl_bench.sh` and `ctrl_flow.sh`, the controller's command benches; `plots.py`, the datasheet's plots |
| benches/ | ngspice decks; `benches/model/` holds the model bench's block decks, `benches/outside/` the configurations of the runs outside CI (crossings, convert at -0.25 and 0 FS) |
| pumod/ | measurement code: raw-file reader, edges, ones density, settling, clock gaps, the block runs and the model bench, sinc3 and SNDR |
| tests/ | tests of the measurement code and of the layout build (`test_layout_build.py`); `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| signoff/ | the sign-off configurations (`pumod.toml`, the whole modulator; `pumod_int.toml`, the drawn integrator), the locked limits and the pending list |
| doc/ | the datasheet, design notes, the design review with its coverage, and the plots |
| requirements.txt | the Python packages that `make venv` installs |

## 8. Crossings

Each block's shortest bench was run once, outside CI, at the corners that the specification's
ranges allow beyond the three of `signoff/pumod.toml`. They are defined in
`benches/outside/crossings.toml`, which has no rows and stays out of `signoff/`, and are listed
below.

| crossing | MOS | supply | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_high | ss | 1.26 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ff_passives_wcs | ff | 1.26 V | 125 C | wcs |
| ss_passives_bcs | ss | 1.14 V | -40 C | bcs |

The benches are start (pumod_bias), switch (pumod_bootsw), stab (pumod_ota), settle
(pumod_int), clkgap (pumod_clkgen) and powerup (pumod_cmp and pumod_ctrl, in the whole
modulator). The command is

    make crossings

which runs `scripts/crossings.py`, three runs at a time, and prints the table below. Each
figure is held to its row of `signoff/pumod.toml`, and the settle figure to the drawn
integrator's row. The run was made on 2026-12-25 from 07:30 to 07:40 UTC on a clean clone of
commit 002fab7, whose CI run gave the figures of section 1, with six runs at a time (`make crossings
CROSSINGS_JOBS=6`), after its CI run. Its figures are those of the crossings run on a5651de
(05:42 to 05:51 UTC, beside that commit's CI run) to the last printed digit; only the chop lag
row's limit differs. Every bench that
instantiates a drawn cell simulates its extraction (the integrator, the bootstrapped switch,
the bias and the clock generator); the stab bench and the comparator and controller in the
powerup bench are schematics. The first OTA's chopper runs in the clkgap, settle and powerup
benches; the stab bench runs it in both states.

| bench | figure | ss_cold_high | ff_hot_low | ff_passives_wcs | ss_passives_bcs | row's limit |
|---|---|---|---|---|---|---|
| start | ibias_ua | 6.951 | 15.22 | 12.79 | 7.816 | at least 1 uA |
| start | ibias_err_pct | 0 | 0 | 0 | 0 | at most 2 % |
| switch | ron_max_ohm | 560.6 | 716.3 | 544.7 | 962.8 | at most 1000 Ohm |
| stab | ota1_gain_db | 73.3 | 65.66 | 67.9 | 69.4 | at least 50 dB |
| stab | ota2_gain_db | 73.3 | 65.66 | 67.9 | 69.4 | at least 50 dB |
| stab | ota1_pm_deg | 94.39 | 93.77 | 92.45 | 97.64 | at least 60 deg |
| stab | ota2_pm_deg | 75.7 | 73.21 | 74.96 | 68.2 | at least 60 deg |
| stab | cmfb1_pm_deg | 80.26 | 86.71 | 87.02 | 68.95 | at least 45 deg |
| stab | cmfb2_pm_deg | 69.18 | 83.04 | 80.98 | 63.5 | at least 45 deg |
| stab | ota_gain_swing_db | 71.01 | 42.93 (missed) | 58.62 | 63.96 | at least 50 dB |
| settle | t_settle_ns | 76.57 | 60.2 | 72.05 | 64.39 | at most 120 ns |
| clkgap | gap_min_ns | 1.936 | 1.94 | 1.664 | 2.439 | at least 1 ns |
| clkgap | dead_max_ns | 4.798 | 5.042 | 4.41 | 5.917 | at most 8 ns |
| clkgap | chop_faults | 0 | 0 | 0 | 0 | at most 0 |
| clkgap | chop_break_min_ns | 1.253 | 1.344 | 1.192 | 1.569 | at least 0.5 ns |
| clkgap | chop_make_min_ns | 1.102 | 1.246 | 1.115 | 1.375 | at least 0.5 ns |
| clkgap | chop_lead_min_ns | 0.3688 | 0.2979 | 0.2441 | 0.4911 | at least 0.1 ns |
| clkgap | chop_lag_min_ns | 0.8698 | 0.9576 | 0.8112 | 1.108 | at least 0.5 ns |
| powerup | dvalid_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | dout_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | rst_low_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | dvalid_us | 1.368 | 1.368 | 1.367 | 1.368 | at most 2 us |
| powerup | rst_edges | 3 | 3 | 3 | 3 | at least 3, at most 3 |
| powerup | dvalid_edges | 4 | 4 | 4 | 4 | at least 4, at most 4 |

Every block works at every crossing. One row is missed: the OTA's gain with the outputs 0.3 V
per side off the common mode is 42.93 dB at ff_hot_low, against 50 dB. It is the case that
stands in `signoff/pending` for ss at 125 C (design notes, A7), where an output at 0.9 V leaves
the PMOS stack too little voltage when hot, made worse by the 1.14 V supply. The crossing is
listed here and is not mended. The bootstrapped switch's on-resistance is closest to its row
at ss_passives_bcs, 962.8 Ohm of 1 kOhm. No figure of the powerup bench judges the
comparator's decisions, so the comparator is only exercised at the crossings, through the few
clock periods after the release.

The runs of `make crossings` took 3 to 6 s each for start and switch, 35 to 68 s for stab,
196 to 226 s for settle, 118 to 123 s for clkgap and 99 to 114 s for powerup, one ngspice
thread a run, about 10 minutes of wall time in all. The chopper's rows hold at every crossing:
break 1.19 ns and make 1.10 ns least, lead 0.24 ns and lag 0.81 ns least, no chop fault; the
settle figure is 60.2 to 76.6 ns, against 37.9 to 59.2 ns before the chopper (crossings on
bd18bd1). The offset bench runs at tt alone, so the crossings do not judge the offset.

## 9. Drawn cells

<img src="doc/img/pumod_int_layout.png" alt="layout of pumod_int" align="right" width="124">

`pumod_int` is drawn by `layout/pumod_int.py` with `klayout.db` and IHP's PCells; `make
layout` writes `build/layout/pumod_int.gds`. It is 120.22 x 508.66 um, 61,154 um² (signoff's
figure pumod_int.area_um2). From the top: the two bootstrapped switches and the reference
switches; the Cs array (4 x 6 units of 250 fF, the 8 active ones in a checkerboard inside a
ring of dummies); the Ci array (6 x 6 units, 16 active, same ring); the virtual-ground
channel, XP and XN between two VSS tracks; the OTA-side and reset switches with the kit's
inverter; the clock and supply channel; the OTA (`layout/pumod_ota.py`), its input pair in
two rows of common-centroid fingers with end dummies, each half mirrored about the centre
line, the CMFB banks below the capacitors. The MIM top plates face the OTA; every port is
labelled on metal. The OTA's cascodes and top sources have 4 or 8 fingers of 10 to 12.5 um,
its tail 5 of 5 um, its input pair 4 of 15 um a side as a cross-coupled quad (rows AABB over
BBAA), and its mirrors the unit finger of their references (design notes, S11 and S14). The
input chopper's four switches sit in one row just below the pair, in the order XMIX2, XMIS1,
XMIS2, XMIX1, each half the mirror image of the other about the centre line; the output
chopper's four switches sit at both ends of the folding sinks' row (XMOX1, XMOS1, sinks,
XMOS2, XMOX2), and the boosters' NMOS mirrors at both ends of the NMOS cascodes' row. The bootstrapped switch
(`layout/pumod_bootsw.py`, 579.6 um² with its 200 fF boost capacitor) is drawn alone too, so
that the switch bench of `signoff/pumod.toml` runs its extraction.

<img src="doc/img/pumod_bias_layout.png" alt="layout of pumod_bias" width="414">

`pumod_bias` (`layout/pumod_bias.py`, 134.20 x 38.41 um, 5,155 um²): the NMOS self-cascode
mirror as 16 columns in one orientation, the core device with the four K units round it in
common centroid and the two 10 uA sinks' units on the same centroid, a dummy near each end;
the PMOS mirror with the VCMI source's four units round XM3 and XM4; the two rppd resistors
as nine interleaved 28 and 25 um segments joined on Metal1; the start-up chain; the 2 pF MIM
at the right.

<img src="doc/img/pumod_clkgen_layout.png" alt="layout of pumod_clkgen" width="405">

`pumod_clkgen` (`layout/pumod_clkgen.py`, 80.40 x 27.62 um, 2,221 um²): the 47 kit standard
cells in two abutted rows that share the VDDA rail, placed along the signal loop
(P1D, F2 chain, P2, D2 chain, D2P/D2N, F1 chain, P1, D1 chain), with the chop logic at the
rows' right ends (the toggle flip-flop in the upper row; the window gates and the four
chopper drivers in the lower), each pin on a Metal2 drop to its net's Metal3 track in the
channel on its row's VSS side, the ten phase outputs and the four chopper outputs on 0.5 um
tracks to the left edge.

`signoff/pumod_int.toml` (kind analog, with the locked settle row) checks the drawn cells:
KLayout's DRC with the kit's deck, Magic and netgen's LVS against their schematics, Magic's
extraction of capacitance, the settle row at every corner and both temperature ends on the
extracted integrator, bias and clock generator, and the planted layout fault
`int_ci_swapped` (one Ci unit of the P side wired to the N side), which LVS catches. In
`signoff/pumod.toml` the four drawn cells have their `layout` keys, so every bench that
instantiates them simulates their extractions; the drawn cells carry no estimated wire
loads, and the routes between the blocks keep theirs in `cells/pumod.spice`. What the layout
leaves out: no antenna or density check (signoff runs neither); the comparator and the
controller are not drawn, and no top level places the blocks; the OTA's large mirrors have no
end dummies and are side by side, not interdigitated.

## 10. Model

The resolution row is judged on a real-number SystemVerilog model of the loop
(`model/pumod_model.sv`), which Icarus runs with the controller's RTL. The model bench
(`pumod/model.py`, a command bench of `signoff/pumod.toml`) first simulates the blocks at the
corner and temperature of its run (`pumod/blocks.py`, decks in `benches/model/`): the OTA's
integrate-phase loop (gain, crossover, phase margin), its DC transfer over the integrators'
output range, the integrator's step (slew, time constant, settling), the comparator's offset by
bisection with its ten-sample mismatch spread and its decision time at 1 mV, Cs and Ci read
from the integrator's netlist, kT/C, and the OTA's noise from `.noise`. Each integrator's
error then follows its output through the OTA's measured transfer (design review, R21). The
model runs the convert bench's input (+0.25 FS, 160 bits after DVALID) and a tone at
1972.66 Hz swept from -40 to -1 dBFS; the stream is decimated by sinc3 by 32 to 80 kS/s and
the SNDR taken in 0 to 10 kHz from a 4096-point FFT with a 7-term Blackman-Harris window
(`pumod/spectrum.py`). Record lengths, amplitudes and the seed are constants of
`pumod/model.py`.

The model's figures in the CI run named in section 1 are listed below, with the first
integrator chopped (section 11); the model bench run on 65fc26f (`signoff sim
signoff/pumod.toml model --corner tt,ss -j 3`, the first commit with the referral of R23)
gives those before the chopper.

| figure (model) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| peak SNDR in 0 to 10 kHz (resolution row, at least 76 dB, at ss) | 80.87 dB (met) | 78.66 dB (met) | 80.08 dB |
| the same before the chopper (65fc26f) | 78.66 dB | 77.10 dB | 77.67 dB |
| amplitude of the peak | -4 dBFS | -2 dBFS | -3 dBFS |
| ones density at +0.25 FS (model_convert_tt, 0.600 to 0.650, at tt) | 0.625 | 0.625 | 0.625 (met) |
| OTA's DC gain at the common mode | 71.10 dB | 66.78 dB | 70.75 dB |
| integrator settling to 0.1 % (block run, schematic OTA) | 78.5 ns | 71.7 ns | 59.0 ns |
| OTA noise per sample, chopped (first integrator) and straight (second), against kT/C (input-referred) | 2.52e-8 and 6.87e-8 against 1.17e-8 V^2 | 5.04e-8 and 1.35e-7 against 2.00e-8 V^2 | 3.41e-8 and 9.44e-8 against 1.66e-8 V^2 |
| comparator offset sigma (10 samples), decision time at 1 mV | 2.77 mV, 1.30 ns | 2.58 mV, 1.48 ns | 2.69 mV, 0.98 ns |

The model agrees with the transistors on the convert input at tt: 0.625 against 0.625, a
difference of 0 against the goal of at most 0.019. The resolution row is met with 2.66 dB to
spare at ss 125 C. The OTA's noise per sample is its white part at the virtual ground plus
128 times its in-band flicker; for the chopped first integrator only the flicker of the
devices that the chopper does not swap stays in band. At ss 125 C the first integrator's
in-band noise is about 43 % the OTA's white part, 29 % its remaining flicker and 28 % kT/C,
where it was 69 % flicker before the chopper (datasheet, sections 8 and 12). The 82 dB
stretch is missed.

The model leaves out charge injection and clock feedthrough, the bootstrapped switch's
on-resistance and distortion, the common mode of every node, the references' settling and
ripple, supply noise and clock jitter, the mismatch of Cs against Ci, the second OTA's own
load and noise (the second integrator takes the first OTA's figures with its chopper straight),
the hold phase's own noise and
settling, the comparator's hysteresis, metastability and kickback, and the drawn OTA's wiring
beyond the block decks' estimated loads (the block runs use the OTA's schematic, with Cs and
Ci from the drawn integrator's extraction), and the chopper switches' charge injection at
each toggle and the ripple at fs/2 (datasheet, section 12). Its noise is an estimate:
ngspice's devices are silent in a transient and it has no periodic noise analysis
(datasheet, section 8).

## 11. Chopped first integrator

The first integrator's OTA is chopped at fs/2, so that the input pair's and the folding
sinks' offset and flicker noise, about two thirds of the in-band noise at ss 125 C before it
(section 10), leave the band for fs/2, a zero of the sinc3 filter by 32.

- **Input chopper** (`cells/pumod_ota.spice`): four 4u/0.13u NMOS at VCMI between the
  virtual grounds and the pair's gates, XMIS1/2 on CIS (straight) and XMIX1/2 on CIX
  (crossed). It breaks before it makes: an overlap would short XP to XN.
- **Output chopper**: four 10u/0.13u NMOS (two fingers) between the folding nodes and the
  NMOS cascodes' sources, XMOS1/2 on COS and XMOX1/2 on COX, so that the pair and the sinks
  are swapped together; the boosters sense the cascode side. It makes before it breaks, so
  the tail is never cut (design review, R25). The output nodes carry no chopper switch.
- **Top sources** are not chopped: they stay 50u/1u, since at 100u/2u their gates loaded the
  common-mode feedback node and the wake bench's output common mode missed its row (design
  notes, O2). The boosters' NMOS mirrors are 8u/4u for matching (O1); what the chopper leaves
  is the offset of these unchopped devices.
- **Chop phases** (`cells/pumod_clkgen.spice`): a toggle flip-flop (dfrbp) clocked in the
  window between P1's fall and P1D's fall (nand3b), with no new delay chain; inside the window
  both input-chopper gates are low and both output-chopper gates high, and every chop edge is
  done before P2 rises, so P2 runs in one chopper state and all switching stays inside the
  step-control window of the decks (R26, R28). RST and power-down clear the flip-flop and
  close the window (nor2b on RST and the cell's pdb): the chopper is static and straight
  through both. The output stages are and2_1 and or2_1, since the drawn integrator loads each
  chop line with 80 to 120 fF. The chop logic draws 0.192 uA in sleep at ff 125 C on its
  block bench (design notes, H5).
- The second integrator's chopper is tied straight (`cells/pumod.spice`).

The chopper's figures are listed below beside those before it. 'With' is the CI run named in
section 1; 'before' is the CI run on 20c876a unless the row names another run.

| figure | before the chopper | with the chopper | bench |
|---|---|---|---|
| input-referred offset, five mismatch samples at tt, chopper running (row chop_offset, at most 1.0 mV) | (no chopper) | 0.375, 0.265, 0.304, 0.908, 0.738 mV (met) | offset |
| the same with the chopper held straight | | 0.677, 1.094, 0.473, 0.414, 0.781 mV | offset |
| model's peak SNDR at ss 125 C / ss -40 C / tt | 77.10 / 78.66 / 77.67 dB (model bench on 65fc26f) | 78.66 / 80.87 / 80.08 dB | model |
| first integrator's in-band noise at ss 125 C (estimate) | 1.21e-9 V^2, 68 % flicker (chopper held straight, same run) | 5.50e-10 V^2, 29 % flicker | model |
| settle, extracted integrator, worst (ss -40 C) | 68.62 ns | 83.55 ns | settle (`signoff/pumod_int.toml`) |
| OTA DC gain least; first OTA's phase margin least | 65.69 dB; 92.80 deg | 66.80 dB; 91.00 deg (both chopper states) | stab |
| clock gap least / dead time most | 1.356 / 6.998 ns | 1.378 / 7.047 ns | clkgap |
| chop break / make / lead / lag, least (ff -40 C) | | 0.931 / 0.832 / 0.231 / 0.654 ns | clkgap |
| sleep current of VDDA, ff 125 C | 1.676 uA | 1.884 uA | wake |
| active current, tt | 311.3 uA | 311.9 uA | convert |
| pumod_int, drawn | 120.22 x 492.10 um | 120.22 x 508.66 um | layout |
| pumod_clkgen, drawn | 63.60 x 23.82 um | 80.40 x 27.62 um | layout |
| CI wall time, CPU time | 78.0 min, 546 CPU min | 82.0 min, 385 CPU min | `.ci/run` |

The offset row is met in all five samples, but the chopper gains little against the held
figure: what it leaves is the offset of the devices that it does not swap (the boosters,
their mirrors and the top sources), and each toggle swaps the pair's gate capacitance, about
140 fF, across the virtual grounds, which pumps that difference into the integrator with
about 1.7 times its held weight (design notes, H8). The model's peak SNDR at ss 125 C rose
1.56 dB, short of the 79 to 80 dB that the plan estimated from the flicker split of the
attempt N5: the noise alone would allow about 80.9 dB at -2 dBFS, but there the second
integrator reaches the OTA's swing (0.82 V), so distortion sets the peak. The OTA's gain at
full swing (pending, design notes A7) is what limits the resolution at ss 125 C now. The
planted fault chop_output_phase (one output-chopper switch on the wrong phase) is caught by
the offset row; ota_pair_width no longer moves the ones density (design notes, H10) and
stands as a listed miss, and the same patch is caught by the resolution row
(ota_pair_width_sndr).
