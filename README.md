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
integrator, the bias and the clock generator drawn and extracted, and the controller as its
gates, converts +0.25 FS to a ones density of 0.625 at tt and ss, 0.63125 at ff and 0.61875 to 0.625
in the five mismatch samples, drawing 311.3 uA at tt, and wakes with RST on the 3rd and DVALID on
the 4th CLK edge at every corner. The real-number model, with its parameters from block runs
at the corner, agrees with the transistors on the convert input (0.625 at tt) and, with the
OTA's noise referred to the input by charge conservation (design review, R23), gives a peak
SNDR of 77.10 dB at ss 125 C and 78.66 dB at ss -40 C against the 76 dB resolution row (model
bench on 65fc26f, section 10). The OTA's gain at full swing (ss 125 C) and the power-on reset
stand in `signoff/pending`. The datasheet is `doc/datasheet.md`.

The table is the specification table of `signoff/pumod.toml` in the CI run of 2026-12-24 on
a clean clone of commit 20c876a (`.ci/run` with an empty HOME, 8 cores, the shared lock
beside the clone), which ended SIGNOFF OPEN for `signoff/pumod.toml` and SIGNOFF PASS for
`signoff/pumod_int.toml`, exit 0; its three planted faults and the drawn cells' one were each caught. Since that run the model refers the
OTA's noise by charge conservation (65fc26f), which moves only the model's rows: the
resolution rows read 77.097 dB at ss 125 C (met; the stretch missed) and model_convert_tt
0.625 in the model bench run on 65fc26f, where the table below still has 72.082 dB. 'met on the schematic' is signoff's word for a row whose bench holds
some cell that is not drawn (the comparator, the OTA in the stab and model benches, the
controller, or a kit cell that drives the bench); every bench runs the extraction of each
drawn cell it instantiates (integrator, bootstrapped switch, bias, clock generator).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wake: bias current 2.0 us after PD falls, off its final value | at most 2 | 0.0026281 | % | ss | 0.0001058 | 0.0026281 | met on the schematic |
| Wake: first integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.8015 | mV | ss | 0.12181 | 1.8015 | met on the schematic |
| Wake: second integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.0027 | mV | ss | 0.056311 | 1.0027 | met on the schematic |
| Wake: DVALID rises within 2.0 us of PD falling (converting within 2 us) | at most 2 | 1.3679 | us | ss | 1.3675 | 1.3679 | met on the schematic |
| Wake within 1.0 us (stretch): bias current 1.0 us after PD falls, off its final value | at most 2 | 0.0313 | % | ss | 0.020325 | 0.0313 | met on the schematic (stretch) |
| Wake within 1.0 us (stretch): first integrator output common mode 1.0 us after PD falls | at most 10 | 17.489 | mV | ss | 12.616 | 17.489 | missed on the schematic (stretch) |
| Wake within 1.0 us (stretch): second integrator output common mode 1.0 us after PD falls | at most 10 | 18.145 | mV | ss | 13.019 | 18.145 | missed on the schematic (stretch) |
| Convert at typical: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.625 |  | tt | 0.625 | 0.625 | met on the schematic |
| Convert at every corner: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.63125 |  | ff | 0.625 | 0.63125 | met on the schematic |
| Convert under mismatch: five fixed-seed samples at typical, each within the limits | at least 0.6, at most 0.65 | 0.61875 |  | tt sample 4 | 0.61875 | 0.625 | met on the schematic |
| Stability: DC gain of the first integrator's OTA | at least 50 | 65.687 | dB | ss temp=125 | 65.687 | 71.904 | met on the schematic |
| Stability: DC gain of the second integrator's OTA | at least 50 | 65.687 | dB | ss temp=125 | 65.687 | 71.904 | met on the schematic |
| Stability: loaded phase margin of the first integrator's OTA | at least 60 | 92.795 | deg | ff temp=-40 | 92.795 | 100.93 | met on the schematic |
| Stability: loaded phase margin of the second integrator's OTA | at least 60 | 73.72 | deg | ss temp=-40 | 73.72 | 81.746 | met on the schematic |
| Stability: phase margin of the first OTA's common-mode loop | at least 45 | 70.427 | deg | ss temp=-40 | 70.427 | 87.225 | met on the schematic |
| Stability: phase margin of the second OTA's common-mode loop | at least 45 | 63.929 | deg | ss temp=-40 | 63.929 | 80.371 | met on the schematic |
| Start-up: bias reference current 30 us after a 10 us supply ramp (a zero-current state reads near 0) | at least 1 | 6.2927 | uA | ss temp=-40 | 6.2927 | 16.014 | met |
| Start-up: bias reference current 10 us after the ramp, off its value at 30 us | at most 2 | 0 | % | tt temp=-40 | 0 | 0 | met |
| Sleep: VDDA current with PD high and the clock low, from a transient | at most 2 | 1.6759 | uA | ff | 1.6759 | 1.6759 | met on the schematic |
| Power: active supply current, VDDA plus VDDD, averaged over the convert record | at most 700 | 311.27 | uA | tt | 311.27 | 311.27 | met on the schematic |
| Resolution: peak SNDR of the model in the 10 kHz band | at least 76 | 72.082 | dB | ss temp=125 | 72.082 | 74.129 | missed on the schematic |
| Resolution (stretch): peak SNDR of the model in the 10 kHz band | at least 82 | 72.082 | dB | ss temp=125 | 72.082 | 74.129 | missed on the schematic (stretch) |
| Model: ones density at +0.25 FS over 160 cycles after DVALID, at typical | at least 0.6, at most 0.65 | 0.625 |  | tt | 0.625 | 0.625 | met on the schematic |
| Controller: failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: violations after detailed routing in the stock sg13g2 flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller: worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 155.3 | ns | tt | 155.3 | 155.3 | met |
| Controller: worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.1221 | ns | tt | 0.1221 | 0.1221 | met |
| Sampling switch: worst bootstrapped on-resistance over 0.3 to 0.9 V input | at most 1000 | 814.74 | Ohm | ss | 580.9 | 814.74 | met on the schematic |
| OTA: DC gain with the outputs 0.3 V per side off the common mode | at least 50 | 43.296 | dB | ss temp=125 | 43.296 | 69.622 | missed on the schematic |
| Power-up: DVALID stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: DOUT stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: RST stays asserted from 90 % of VDDD until PD falls | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Power-up: DVALID rises within 2.0 us of PD falling after the ramp | at most 2 | 1.3678 | us | ss | 1.3675 | 1.3678 | met on the schematic |
| Wake: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Wake: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Power-up: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | 3 | 3 | met on the schematic |
| Power-up: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Clock: least non-overlap gap between the phase groups' last edges, at 50 % of VDDA | at least 1 | 1.3559 | ns | ff temp=-40 | 1.3559 | 2.7735 | met on the schematic |
| Clock: longest dead time from a group's first turn-off to the other's last turn-on | at most 8 | 6.9984 | ns | ss temp=125 | 3.52 | 6.9984 | met on the schematic |

The settle row stands on the drawn integrator alone, in `signoff/pumod_int.toml` (section 9);
its table in the same run is:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settle: extracted first integrator, full-scale step to 0.1 %, worse of both step directions | at most 120 | 68.619 | ns | ss temp=-40 | 35.732 | 68.619 | met |

The OTA's gain at full swing is judged with each output 0.3 V off the common mode, 0.6 V
differential. The model bench prints the largest differential output of each integrator at
the amplitude of the peak SNDR (-2 dBFS) beside the OTA's measured swing, where its gain falls
to 20 dB:

| corner | ota_swing_gain (0.3 V a side) | first integrator's largest output | second integrator's largest output | OTA swing (model) |
|---|---|---|---|---|
| ss -40 C | 65.64 dB | 0.824 V (0.41 V a side) | 0.960 V (0.48 V a side) | 0.96 V |
| ss 125 C | 43.30 dB (missed) | 0.774 V (0.39 V a side) | 0.812 V (0.41 V a side), at the swing | 0.82 V |
| tt 27 C | (tt -40 C 68.31 dB, tt 125 C 50.26 dB) | 0.812 V (0.41 V a side) | 0.940 V (0.47 V a side), at the swing | 0.94 V |

Both integrators swing beyond the 0.3 V a side of the row, and at ss 125 C the second reaches
the OTA's swing at -2 dBFS: the model carries the gain that the OTA has there through its
measured transfer (design review, R21).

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

On a machine with those tools and nothing else set up, a clean clone needs two commands. The
tests of the measurement code:

    make test

and the main job, the whole modulator at transistor level converting +0.25 of full scale at
the typical corner, printing the ones density:

    make convert

Both first make what they use: `build/venv`, a Python virtual environment that sees the
system's packages, where pip finds or installs the pinned packages of `requirements.txt`
(NumPy for the measurement code in `pumod/`, pytest for its tests, matplotlib for the
datasheet's plots); the controller's gate
netlist under `build/ctrl`; and the drawn cells under `build/layout` (KLayout's Python,
`$PYTHON_EXE`, with IHP's PCells). The convert run takes 53 minutes on one
core in the CI run of section 1 and prints `ones_density` (0.625 at tt, section 1) with the mean supply current `idd_ua`.

Other targets: `make all` (everything above), `make layout`, `make wake`, `make settle`,
`make stab`, `make start`, `make switch`, `make powerup`, `make clkgap` (one bench at tt),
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
one run at tt in the CI run named in section 1, one ngspice thread a run, with eight runs
sharing the 8 cores of this build machine. Every bench that instantiates the integrator runs
its extraction.

| bench | what it runs | figures | time at tt |
|---|---|---|---|
| wake | whole modulator, PD high for 2 us, then released, to 14 us; input at zero | sleep_ua, dvalid_us, rst_edges, dvalid_edges, bias_err_pct, cm1/cm2_err_mv at 2.0 us and 1.0 us | 11.2 min |
| convert | whole modulator, PD released at 0.1 us, +0.25 FS DC, 160 cycles after DVALID (64.3 us) | ones_density, idd_ua | 56.9 min |
| stab | pumod_ota in both phase configurations of each integrator, Tian probes, 1 GH operating-point paths | ota1/2_gain_db, ota1/2_pm_deg, cmfb1/2_pm_deg, ota_gain_swing_db | 47 and 33 s (-40 C and 125 C) |
| start | pumod_bias alone, VDDA ramped 0 to vdd in 10 us with PD low, to 40 us | ibias_ua, ibias_err_pct | 6 and 5 s (-40 C and 125 C) |
| switch | the bootstrapped switch holding 10 mV at inputs 0.3 to 0.9 V | ron_max_ohm | 4 s |
| powerup | whole modulator, VDDA and VDDD ramped in 10 us with PD high, released at 12 us | dvalid_early, dout_early, rst_low_early, dvalid_us, rst_edges, dvalid_edges | 3.3 min |
| clkgap | whole modulator, a few clock periods after the release: the clock generator with its real loads | gap_min_ns, dead_max_ns (both temperature ends) | 3.5 and 3.1 min (-40 C and 125 C) |
| model (command) | block runs of the OTA, integrator and comparator at the corner, then the real-number model in Icarus on the convert input and a tone sweep, sinc3 and FFT (section 10) | sndr_peak_db, ones_density, int1/int2_peak_v, the block figures | 2.7 min |
| ctrl (command) | the controller's self-checking bench around the model (1,395 checks) and its reset test on the RTL and the gate netlist, in Icarus | failures, unknown_outputs | 5 s |
| flow (command) | the controller through the stock OpenROAD flow for sg13g2, then OpenSTA at the slow and fast corners with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns | 1.7 min |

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

The CI run named in section 1 took 78.0 minutes of wall time on 8 cores and 546 CPU minutes
in all (user and system time of `.ci/run` and everything it started, from `/usr/bin/time`);
the eight convert runs took 56 to 62 minutes each. The CI run on 9590164 took 73.2 minutes and
529 CPU minutes, its convert runs 49 to 57 minutes each. Since then the OTA's tail,
references and input pair have fewer, wider fingers (183 PSP instances an integrator in
place of 202) and the settle deck has step-control corners on every edge with a 1 ns maximum
step (design notes, section 9, S13 and S14). This is still far over the 200 CPU minutes that
review finding R18 asks for; a 2-core machine of this speed would need about 4.6 hours.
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
| pumod_ota | DC gain >= 60 dB at tt, >= 50 dB at every corner | 65.69 (ss temp=125) worst | stab bench, every corner and both temperature ends |
| pumod_ota | gain >= 50 dB with outputs 0.3 V per side off the common mode | 43.30 (ss temp=125) worst (open; design notes, A7) | stab bench |
| pumod_ota | loaded unity-gain frequency >= 40 MHz at tt | 52.6 MHz (integrate phase, beta about 0.6), first cut before the sinks were raised to the tail (A9); 40.5 to 45.5 MHz at ss after it | stab bench |
| pumod_ota | phase margin >= 65 deg, CMFB >= 55 deg | 73.72 (ss temp=-40) deg and CMFB 63.93 (ss temp=-40) deg worst (OTA2) | stab bench |
| pumod_ota | tail about 50 uA, <= 150 uA per OTA | 50 uA tail; 126 uA per OTA at tt in the first cut, about 20 uA more since the sinks equal the tail (A9; not measured on the OTA alone) | block bench of the first cut |
| pumod_ota | sleep <= 0.3 uA per OTA | 0.117 uA at ff 125 C | block bench |
| pumod_bias | <= 60 uA, within 2 % 0.6 us after PD falls | 33.3 uA at tt (53.5 uA at ff 125 C); 0.07 % at 0.6 us | start bench; block bench for the wake |
| pumod_bias | sleep <= 0.2 uA | 0.133 uA at ff 125 C | block bench |
| pumod_cmp | decision <= 20 ns for 1 mV at ss -40 C | 1.31 ns | block bench |
| pumod_cmp | offset sigma <= 10 mV, untrimmed | 4.9 mV (10 samples at tt) | block bench |
| pumod_cmp | sleep <= 0.15 uA | 0.091 uA at ff 125 C | block bench |
| pumod_clkgen | gap >= 1 ns at ff, dead time <= 8 ns at ss | gap 1.356 (ff temp=-40) ns least, dead time 6.998 (ss temp=125) ns most | clkgap bench, in the whole modulator |
| pumod_clkgen | sleep <= 0.3 uA | about 0.5 uA at ff 125 C without the header rail (over) | block bench of the first cut |
| pumod_int | settle to 0.1 % in 120 ns | 59.5 ns at ss -40 C on the schematic (design notes, A9); 35.73 to 68.62 ns on the extracted integrator, bias and clock generator, worst at ss -40 C | settle bench, schematic (block bench) and extracted (`signoff/pumod_int.toml`) |
| pumod_bootsw | (no budget; project row <= 1 kOhm) | 601.9 (tt), 814.7 (ss), 580.9 (ff) Ohm | switch bench, drawn and extracted |
| whole | 440 uA in all, against the 700 uA row | 311.3 (tt) uA, VDDA plus VDDD, at +0.25 FS | convert bench at tt, ss and ff |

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
| tests/ | tests of the measurement code; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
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
integrator's row. The run was made on 2026-12-24 from 18:59 to 19:36 UTC on a clean clone of
commit bd18bd1, with two runs at a time (`make crossings CROSSINGS_JOBS=2`), while a CI run
shared the machine. bd18bd1 differs from the commit of section 1 only in the controller's RTL
(a three-bit Johnson count, taken back in the next commit; design notes, section 9, S18), so
the clkgap and powerup rows, whose benches hold the whole modulator with its controller, were
run again on a clean clone of the commit of section 1, 20c876a (`signoff sim
benches/outside/crossings.toml clkgap powerup -j 1`, 20:41 to 21:17 UTC, beside its CI run);
the table gives those figures. The other benches' circuits are the same in both commits. Every bench that instantiates a drawn cell simulates its extraction (the
integrator, the bootstrapped switch, the bias and the clock generator); the stab bench and the
comparator and controller in the powerup bench are schematics.

| bench | figure | ss_cold_high | ff_hot_low | ff_passives_wcs | ss_passives_bcs | row's limit |
|---|---|---|---|---|---|---|
| start | ibias_ua | 6.951 | 15.22 | 12.79 | 7.816 | at least 1 uA |
| start | ibias_err_pct | 0 | 0 | 0 | 0 | at most 2 % |
| switch | ron_max_ohm | 560.6 | 716.3 | 544.7 | 962.8 | at most 1000 Ohm |
| stab | ota1_gain_db | 72.43 | 64.69 | 66.57 | 68.85 | at least 50 dB |
| stab | ota2_gain_db | 72.43 | 64.69 | 66.57 | 68.85 | at least 50 dB |
| stab | ota1_pm_deg | 96.3 | 95.51 | 93.82 | 100.1 | at least 60 deg |
| stab | ota2_pm_deg | 78.6 | 76.3 | 77.53 | 71.63 | at least 60 deg |
| stab | cmfb1_pm_deg | 80.55 | 87.31 | 87.38 | 69.3 | at least 45 deg |
| stab | cmfb2_pm_deg | 67.63 | 80.07 | 79.18 | 64.54 | at least 45 deg |
| stab | ota_gain_swing_db | 70.3 | 42.87 (missed) | 57.89 | 63.66 | at least 50 dB |
| settle | t_settle_ns | 59.19 | 37.9 | 50.55 | 50.59 | at most 120 ns |
| clkgap | gap_min_ns | 1.94 | 1.932 | 1.677 | 2.403 | at least 1 ns |
| clkgap | dead_max_ns | 4.798 | 5.069 | 4.466 | 5.919 | at most 8 ns |
| powerup | dvalid_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | dout_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | rst_low_early | 0 | 0 | 0 | 0 | at most 0 |
| powerup | dvalid_us | 1.368 | 1.368 | 1.367 | 1.368 | at most 2 us |
| powerup | rst_edges | 3 | 3 | 3 | 3 | at least 3, at most 3 |
| powerup | dvalid_edges | 4 | 4 | 4 | 4 | at least 4, at most 4 |

Every block works at every crossing. One row is missed: the OTA's gain with the outputs 0.3 V
per side off the common mode is 42.87 dB at ff_hot_low, against 50 dB. It is the case that
stands in `signoff/pending` for ss at 125 C (design notes, A7), where an output at 0.9 V leaves
the PMOS stack too little voltage when hot, made worse by the 1.14 V supply. The crossing is
listed here and is not mended. The bootstrapped switch's on-resistance is closest to its row
at ss_passives_bcs, 962.8 Ohm of 1 kOhm. No figure of the powerup bench judges the
comparator's decisions, so the comparator is only exercised at the crossings, through the few
clock periods after the release.

The runs of `make crossings` took 8 to 17 s each for start and switch, 40 to 55 s for stab, 500 to 519 s for
settle, 230 to 307 s for clkgap and 261 to 287 s for powerup, one ngspice thread a run, on a
machine loaded by the CI run, 37 minutes of wall time in all.

## 9. Drawn cells

<img src="doc/img/pumod_int_layout.png" alt="layout of pumod_int" align="right" width="124">

`pumod_int` is drawn by `layout/pumod_int.py` with `klayout.db` and IHP's PCells; `make
layout` writes `build/layout/pumod_int.gds`. It is 120.22 x 492.10 um, 59,163 um² (signoff's
figure pumod_int.area_um2). From the top: the two bootstrapped switches and the reference
switches; the Cs array (4 x 6 units of 250 fF, the 8 active ones in a checkerboard inside a
ring of dummies); the Ci array (6 x 6 units, 16 active, same ring); the virtual-ground
channel, XP and XN between two VSS tracks; the OTA-side and reset switches with the kit's
inverter; the clock and supply channel; the OTA (`layout/pumod_ota.py`), its input pair in
two rows of common-centroid fingers with end dummies, each half mirrored about the centre
line, the CMFB banks below the capacitors. The MIM top plates face the OTA; every port is
labelled on metal. The OTA's cascodes and top sources have 4 or 8 fingers of 10 to 12.5 um,
its tail 5 of 5 um, its input pair 4 of 15 um a side as a cross-coupled quad (rows AABB over
BBAA), and its mirrors the unit finger of their references (design notes, S11 and S14). The bootstrapped switch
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

`pumod_clkgen` (`layout/pumod_clkgen.py`, 63.60 x 23.82 um, 1,515 um²): the 39 kit standard
cells in two abutted rows that share the VDDA rail, placed along the signal loop
(P1D, F2 chain, P2, D2 chain, D2P/D2N, F1 chain, P1, D1 chain), each pin on a Metal2 drop to
its net's Metal3 track in the channel on its row's VSS side, the ten phase outputs on 0.5 um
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

The model's figures in the model bench run on 65fc26f (`signoff sim signoff/pumod.toml model
--corner tt,ss -j 3`, the first commit with the referral of R23) are listed below; the block
runs' figures other than the noise are those of the CI run named in section 1.

| figure (model) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| peak SNDR in 0 to 10 kHz (resolution row, at least 76 dB, at ss) | 78.66 dB (met) | 77.10 dB (met) | 77.67 dB |
| amplitude of the peak | -3 dBFS | -2 dBFS | -3 dBFS |
| ones density at +0.25 FS (model_convert_tt, 0.600 to 0.650, at tt) | 0.625 | 0.61875 | 0.625 (met) |
| OTA's DC gain at the common mode | 70.43 dB | 65.66 dB | 69.67 dB |
| integrator settling to 0.1 % (block run, schematic OTA) | 64.9 ns | 45.4 ns | 38.6 ns |
| OTA noise per sample, against kT/C (input-referred) | 6.92e-8 against 1.17e-8 V^2 | 1.35e-7 against 2.00e-8 V^2 | 9.16e-8 against 1.66e-8 V^2 |
| comparator offset sigma (10 samples), decision time at 1 mV | 2.77 mV, 1.30 ns | 2.58 mV, 1.48 ns | 2.69 mV, 0.98 ns |

The model agrees with the transistors on the convert input at tt: 0.625 against 0.625, a
difference of 0 against the goal of at most 0.019. The resolution row is met with 1.1 dB to
spare at ss 125 C. The OTA's noise per sample is its white part at the virtual ground plus 128
times its in-band flicker; at ss 125 C the in-band noise is about 69 % the OTA's flicker, 18 %
its white part and 13 % kT/C (design notes, section 12). The 82 dB stretch is missed.

The model leaves out charge injection and clock feedthrough, the bootstrapped switch's
on-resistance and distortion, the common mode of every node, the references' settling and
ripple, supply noise and clock jitter, the mismatch of Cs against Ci, the second OTA's own
load and noise (both integrators take the first one's figures), the hold phase's own noise and
settling, the comparator's hysteresis, metastability and kickback, and the drawn OTA's wiring
beyond the block decks' estimated loads (the block runs use the OTA's schematic, with Cs and
Ci from the drawn integrator's extraction). Its noise is an estimate: ngspice's devices are
silent in a transient and it has no periodic noise analysis (datasheet, section 8).
