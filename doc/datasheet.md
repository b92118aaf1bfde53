# PUMOD datasheet

## 1. Description

PUMOD is a duty-cycled, second-order, fully differential switched-capacitor delta-sigma
modulator for the sensor front end of an industrial or automotive monitoring chip, a hard
macro in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd, sg13g2_stdcell). It converts a ±0.5 V
differential input about 0.6 V into a 1-bit stream at 2.56 MHz, an oversampling ratio of 128
over a 10 kHz band, and is converting 1.37 us after power-down is released. In power-down it
draws under 2 uA.

Two identical delaying integrators with coefficients of 1/2 (Cs = 1 pF, Ci = 2 pF) use one
folded-cascode OTA cell with gain-boosted cascodes and switched-capacitor common-mode
feedback. A StrongARM comparator with an SR latch forms the 1-bit quantiser, a two-phase
non-overlapping clock generator with delayed phases drives bottom-plate sampling, and a
beta-multiplier bias with start-up serves the blocks. A synthesised controller holds the
integrators in reset after power-down, masks the start-up bits and raises DVALID.

Each figure in this datasheet is marked with its source:

| mark | source |
|---|---|
| model | the real-number model (`model/pumod_model.sv`) with parameters from block runs at the corner |
| schematic | transistor-level ngspice run of the hand-written schematics |
| extracted | ngspice run of the extraction of a drawn cell (Magic, with its capacitance) |
| mixed | whole-circuit run: integrators, bias and clock generator extracted, comparator and controller gates from their schematics |
| logic | Icarus run of the controller's RTL with the model, or of its RTL and gate netlist |
| stock flow | the controller through the stock OpenROAD flow, timed by OpenSTA |

Unless a row names another run, figures come from the CI run named in section 12.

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

## 3. Ports

The macro's ports are listed below.

| port | direction | function |
|---|---|---|
| VDDA | supply | analog blocks and clock generator |
| VDDD | supply | controller, at the level of VDDA |
| VSS | supply | common ground |
| CLK | input | 2.56 MHz, 50 % duty; held low while PD is high |
| PD | input | power-down, active high, asynchronous; high until VDDA and VDDD are both valid |
| VINP, VINN | input | 0.6 V common mode, ±0.5 V differential full scale |
| VREFP, VREFN | input | 0.85 V and 0.35 V; full scale is VREFP - VREFN |
| DOUT | output | the bit (1 = positive), changes on CLK falling edges, 0 until DVALID |
| DVALID | output | high from the end of the start-up mask until PD rises |

## 4. Operating conditions

The operating range and the corners of the runs are given below. Rows that name both ends
of the temperature range are run at -40 C and 125 C at each corner. The crossings of the
README (section 8) add slow MOS at 1.26 V and -40 C, fast MOS at 1.14 V and 125 C, and
passives against transistors.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.14 | 1.20 | 1.26 | V |
| temperature | -40 | 27 | 125 | C |
| CLK frequency | | 2.56 | | MHz |
| input common mode | | 0.60 | | V |
| differential input | -0.5 | | 0.5 | V |
| VREFP, VREFN | | 0.85, 0.35 | | V |
| corners of the runs | ss: 1.14 V, -40 C, rppd and cap_cmim wcs | tt: 1.20 V, 27 C | ff: 1.26 V, 125 C, rppd and cap_cmim bcs | |

The sources of every bench have real impedances: the inputs 1 kOhm, the references 100 Ohm,
CLK and PD 50 Ohm with 1 ns edges; DOUT and DVALID drive 20 fF.

## 5. Results

The specification's rows are listed below with the worst figure over every corner, the run's
corner or temperature where it occurs, and the source of the figure (section 1). 'Mixed' runs
are whole-circuit transients. The settle row is judged on the drawn integrator alone.

| row | limit | worst | unit | where | source | status |
|---|---|---|---|---|---|---|
| Wake: bias current 2.0 us after PD falls, off its final value | at most 2 | 0.0026281 | % | ss | mixed | met |
| Wake: first integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.8015 | mV | ss | mixed | met |
| Wake: second integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.0027 | mV | ss | mixed | met |
| Wake: DVALID rises within 2.0 us of PD falling (converting within 2 us) | at most 2 | 1.3679 | us | ss | mixed | met |
| Wake within 1.0 us (stretch): bias current 1.0 us after PD falls, off its final value | at most 2 | 0.0313 | % | ss | mixed | met (stretch) |
| Wake within 1.0 us (stretch): first integrator output common mode 1.0 us after PD falls | at most 10 | 17.489 | mV | ss | mixed | missed (stretch) |
| Wake within 1.0 us (stretch): second integrator output common mode 1.0 us after PD falls | at most 10 | 18.145 | mV | ss | mixed | missed (stretch) |
| Convert at typical: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.625 |  | tt | mixed | met |
| Convert at every corner: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.63125 |  | ff | mixed | met |
| Convert under mismatch: five fixed-seed samples at typical, each within the limits | at least 0.6, at most 0.65 | 0.61875 |  | tt sample 4 | mixed | met |
| Stability: DC gain of the first integrator's OTA | at least 50 | 65.687 | dB | ss temp=125 | schematic | met |
| Stability: DC gain of the second integrator's OTA | at least 50 | 65.687 | dB | ss temp=125 | schematic | met |
| Stability: loaded phase margin of the first integrator's OTA | at least 60 | 92.795 | deg | ff temp=-40 | schematic | met |
| Stability: loaded phase margin of the second integrator's OTA | at least 60 | 73.72 | deg | ss temp=-40 | schematic | met |
| Stability: phase margin of the first OTA's common-mode loop | at least 45 | 70.427 | deg | ss temp=-40 | schematic | met |
| Stability: phase margin of the second OTA's common-mode loop | at least 45 | 63.929 | deg | ss temp=-40 | schematic | met |
| Start-up: bias reference current 30 us after a 10 us supply ramp (a zero-current state reads near 0) | at least 1 | 6.2927 | uA | ss temp=-40 | extracted | met |
| Start-up: bias reference current 10 us after the ramp, off its value at 30 us | at most 2 | 0 | % | tt temp=-40 | extracted | met |
| Sleep: VDDA current with PD high and the clock low, from a transient | at most 2 | 1.6759 | uA | ff | mixed | met |
| Power: active supply current, VDDA plus VDDD, averaged over the convert record | at most 700 | 311.27 | uA | tt | mixed | met |
| Resolution: peak SNDR of the model in the 10 kHz band | at least 76 | 77.097 | dB | ss temp=125 | model | met |
| Resolution (stretch): peak SNDR of the model in the 10 kHz band | at least 82 | 77.097 | dB | ss temp=125 | model | missed (stretch) |
| Model: ones density at +0.25 FS over 160 cycles after DVALID, at typical | at least 0.6, at most 0.65 | 0.625 |  | tt | model | met |
| Controller: failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | logic | met |
| Controller: outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | logic | met |
| Controller: violations after detailed routing in the stock sg13g2 flow | at most 0 | 0 |  | tt | stock flow | met |
| Controller: worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 155.3 | ns | tt | stock flow | met |
| Controller: worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.1221 | ns | tt | stock flow | met |
| Sampling switch: worst bootstrapped on-resistance over 0.3 to 0.9 V input | at most 1000 | 814.74 | Ohm | ss | extracted switch, kit cells driving it | met |
| OTA: DC gain with the outputs 0.3 V per side off the common mode | at least 50 | 43.296 | dB | ss temp=125 | schematic | missed |
| Power-up: DVALID stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | mixed | met |
| Power-up: DOUT stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | mixed | met |
| Power-up: RST stays asserted from 90 % of VDDD until PD falls | at most 0 | 0 |  | tt | mixed | met |
| Power-up: DVALID rises within 2.0 us of PD falling after the ramp | at most 2 | 1.3678 | us | ss | mixed | met |
| Wake: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | mixed | met |
| Wake: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | mixed | met |
| Power-up: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | mixed | met |
| Power-up: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | mixed | met |
| Clock: least non-overlap gap between the phase groups' last edges, at 50 % of VDDA | at least 1 | 1.3559 | ns | ff temp=-40 | mixed | met |
| Clock: longest dead time from a group's first turn-off to the other's last turn-on | at most 8 | 6.9984 | ns | ss temp=125 | mixed | met |
| Settle: extracted first integrator, full-scale step to 0.1 %, worse of both step directions | at most 120 | 68.619 | ns | ss temp=-40 | extracted | met |

One row is missed and stands open: the OTA's gain with its outputs 0.3 V a side off the common
mode at ss 125 C (43.4 dB against 50 dB). Stretch rows gate nothing: wake within 1.0 us misses
on the output common modes (12.3 to 18.0 mV against 10 mV), and the 82 dB resolution stretch
is missed (77.1 dB at ss 125 C, section 8).

## 6. Wake timing

After PD falls, the controller synchronises the release with two flip-flops. RST falls on the
3rd CLK rising edge and DVALID rises on the 4th, so the first valid bit is on DOUT at the
falling edge after it. With the first CLK rising edge half a period after PD falls, DVALID
rises 1.37 us after PD. The wake bench judges the bias current and both integrators' output
common modes at 2.0 us after PD falls, and at 1.0 us for the stretch rows, each as a mean over
the clock period that ends there against the last periods of the run.

The wake figures at each corner are listed below (mixed, wake bench; the powerup bench gives
the same edges and 1.3675 to 1.3678 us).

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| DVALID after PD falls | 1.3677 us | 1.3679 us | 1.3675 us | at most 2.0 us |
| CLK rising edge of RST's fall / DVALID's rise | 3rd / 4th | 3rd / 4th | 3rd / 4th | exactly 3 / 4 |
| bias current off its final value at 2.0 us | 0.0001 % | 0.0026 % | 0.0016 % | at most 2 % |
| first / second integrator common mode off final at 2.0 us | 0.18 / 0.07 mV | 1.79 / 1.00 mV | 0.15 / 0.09 mV | at most 10 mV |
| the same at 1.0 us (stretch) | 12.3 / 12.7 mV | 17.6 / 18.0 mV | 13.1 / 13.6 mV | at most 10 mV |

<img src="img/pumod_wake.png" alt="wake from power-down" width="640">

A synchroniser that resolves one edge late gives the 5th edge, 1.76 us, still inside the
2.0 us row. PD is the controller's only reset, so it must be high while the supplies ramp;
the powerup bench ramps both supplies in 10 us with PD high and finds RST asserted, DVALID
and DOUT low throughout, and the normal release count after PD falls. A power-on reset for a
PD tied low is not built.

## 7. Power and sleep

The supply currents are listed below (mixed: whole-circuit transients).

| figure | value | conditions | row |
|---|---|---|---|
| active current, VDDA plus VDDD, mean over the convert record | 311.3 uA | tt, 1.2 V, 27 C, +0.25 FS | at most 700 uA |
| sleep current, VDDA, PD high and CLK low | 1.676 uA | ff, 1.26 V, 125 C | at most 2 uA |

On the blocks' own benches, each OTA drew 126 uA in its first cut, about 20 uA more since its
sinks were raised to the tail (not measured on the OTA alone), and the bias 33.3 uA at tt; the
comparator, clock generator and controller take the rest. In power-down every analog current
path is cut by PD.

## 8. Resolution and noise

The resolution row is judged on the model, since a 64 us whole-circuit transient already
takes 49 to 59 minutes of one core in the CI run of section 12, and a spectrum needs about
130,000 clock periods. The model bench measures the blocks at the corner of its run (section 11) and runs the model on a tone
at 1972.66 Hz swept from -40 to -1 dBFS; the bit stream is decimated by a sinc3 filter by 32
to 80 kS/s, and the SNDR is taken in 0 to 10 kHz from a 4096-point FFT with a 7-term
Blackman-Harris window.

The model's figures in the model bench run on 65fc26f (section 12) are listed below, one
column a run of the model bench. The resolution row is judged at ss, -40 and 125 C; the tt run
serves the convert row of the model.

| figure (model) | ss -40 C | ss 125 C | tt 27 C | row |
|---|---|---|---|---|
| peak SNDR in 0 to 10 kHz | 78.66 dB | 77.10 dB | 77.67 dB | at least 76 dB (met); 82 dB stretch (missed) |
| amplitude of the peak | -3 dBFS | -2 dBFS | -3 dBFS | |
| SNDR at -40 / -20 / -6 / -3 / -1 dBFS | 42.4 / 62.9 / 76.2 / 78.7 / 72.7 dB | 39.8 / 59.8 / 73.8 / 76.7 / 74.8 dB | 41.2 / 61.6 / 75.1 / 77.7 / 72.0 dB | |
| largest output at the peak, first / second integrator (differential) | 0.795 / 0.781 V | 0.776 / 0.789 V | 0.764 / 0.717 V | |
| OTA swing (gain down to 20 dB, differential) | 0.96 V | 0.82 V | 0.94 V | |
| ones density at +0.25 FS, 160 bits after DVALID | 0.625 | 0.61875 | 0.625 | 0.600 to 0.650 at tt (met) |

PUMOD meets its resolution row on the model with 1.1 dB to spare: 77.10 dB at ss 125 C. The
SNDR rises about 1 dB a dB up to -4 dBFS and peaks at -3 or -2 dBFS; above it the second
integrator reaches the OTA's measured
swing (0.82 V at ss 125 C at -1 dBFS, 0.96 V at ss -40 C from -2 dBFS) and the SNDR falls.

<img src="img/pumod_spectrum.png" alt="output spectrum at the peak" width="640">

<img src="img/pumod_sndr.png" alt="SNDR against input amplitude" width="640">

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise that the model adds is an estimate. kT/C is 4kT/Cs per sample (two capacitors, both
phases), with Cs read from the integrator's netlist. The OTA's noise comes from a `.noise`
run of the first integrator closed in its integrate phase, device by device without the gate
and junction current noise, which the switched integrator does not integrate. It is referred
to the input by charge conservation on the virtual-ground node over both phases: the virtual
ground's sample at the end of P2 enters with weight 1, while the sample at the end of P1 stays
at the integrator's output, first-order shaped (design review, R23). The white part per sample
is therefore the closed loop's noise at the OTA's input, and the in-band flicker enters at its
continuous-time level. The second integrator takes the first one's noise.

The block runs' noise figures are listed below (V^2, input-referred, differential).

| figure (estimate) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| kT/C per sample, 4kT/Cs | 1.17e-8 | 2.00e-8 | 1.66e-8 |
| OTA, white part at the virtual ground per sample | 1.55e-8 | 2.83e-8 | 2.05e-8 |
| OTA per sample (white part plus 128 times the in-band flicker) | 6.92e-8 | 1.35e-7 | 9.16e-8 |
| OTA in 0 to 10 kHz, continuous-time | 4.21e-10 | 8.39e-10 | 5.57e-10 |

At ss 125 C the in-band noise is about 69 % the OTA's flicker (8.4e-10 V^2), 18 % its white part
(2.2e-10 V^2) and 13 % kT/C (1.6e-10 V^2): 1.2e-9 V^2, 35 uV rms, 78.1 dB under a -2 dBFS
sine; the loop's quantisation noise and distortion take the SNDR to 77.1 dB. The flicker comes mostly from the input pair (L = 0.3 um) and the folding sinks.

## 9. Comparator offset

The comparator is not trimmed. Its offset is added at the quantiser, after two integrators,
so the loop shapes it as it shapes the quantisation error: it moves the integrators' operating
point, not the bit stream's mean. The model takes the offset of each run as its systematic
value plus three standard deviations of the ten-sample mismatch run.

The comparator's figures from the block runs are listed below.

| figure (schematic) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| systematic offset, by bisection to 78 uV | under 39 uV | under 39 uV | under 39 uV |
| offset spread, ten fixed-seed mismatch samples (sigma) | 2.77 mV | 2.58 mV | 2.69 mV |
| decision time at 1 mV from its clock | 1.30 ns | 1.48 ns | 0.98 ns |

Referred to the input, an offset at the quantiser is divided by the gain of both integrators
at DC, so even three standard deviations, about 8 mV, leave no mark on the density: the model,
which carries that offset, gives 0.625 at tt as the transistors do. Trimming is not needed.

## 10. Area

The drawn cells' areas are signoff's figures of their GDS; the comparator and the
controller are not drawn, and no top level places the blocks, so the macro's area is an
estimate.

| block | area | source |
|---|---|---|
| pumod_int, each of two (OTA, switches, Cs and Ci arrays) | 120.22 x 492.10 um, 59,163 um^2 | drawn |
| pumod_bias | 134.20 x 38.41 um, 5,155 um^2 | drawn |
| pumod_clkgen | 63.60 x 23.82 um, 1,515 um^2 | drawn |
| pumod_cmp (11 MOS, 4 standard cells) | about 200 um^2 | estimate |
| pumod_ctrl (10 standard cells) | 278 um^2 of cells | synthesis; the stock flow's core is 72.9 um square at 5 % use, set by the platform's power grid |
| macro | about 0.14 mm^2 | estimate: the blocks and 15 % for the routes between them |

The drawn integrator is 2.8 times the plan's goal of 0.02 mm^2: its capacitor arrays with
their rings of dummies take most of it.

<img src="img/pumod_int_layout.png" alt="layout of pumod_int" width="124">

## 11. What the model leaves out

The model (`model/pumod_model.sv`) is the loop's charge equations, one integrate phase a clock
period, with the controller's RTL. Each integrator settles towards the output that the OTA's
measured DC transfer allows, slewing at the measured rate and then with the measured time
constant for the integrate phase less the 8 ns dead-time bound, and never leaves the measured
swing. The comparator decides on the second integrator's output with its offset, after its
measured decision time. It leaves out:

- charge injection and clock feedthrough of the switches, and the bootstrapped switch's
  on-resistance and its distortion;
- the common-mode loop and the common mode of every node: the model is differential only;
- the references' settling and ripple, and supply noise;
- the mismatch of Cs against Ci, and the capacitors' voltage coefficient;
- the second OTA's own load and noise: both integrators take the first's figures;
- the hold phase's own noise and settling (section 8), and clock jitter;
- the comparator's hysteresis and metastability, and the latch's kickback;
- the drawn OTA's wiring beyond the estimated loads of the block runs: the block runs use the
  OTA's schematic with Cs and Ci read from the drawn integrator's extraction.

## 12. Runs

Every figure of this datasheet comes from one of the runs below.

| run | what it gives |
|---|---|
| CI run of 2026-12-24 on a clean clone of 20c876a (`.ci/run`, empty HOME, 8 cores): `signoff run signoff/pumod.toml` and `signoff run signoff/pumod_int.toml` | sections 5 to 10: every row but the two resolution rows, the power figures, the areas of the drawn cells |
| model bench on 65fc26f (`signoff sim signoff/pumod.toml model --corner tt,ss -j 3`), the first commit that refers the OTA's noise by charge conservation | section 5: the two resolution rows; section 8: the model's figures, the sweep, the largest outputs, the OTA's swing, the noise figures, and the spectrum and SNDR plots (`scripts/plots.py` on that run's folder at ss 125 C) |
| CI run of 2026-12-24 on a clean clone of f5eb147 (`.ci/run`, empty HOME, 8 cores, 78.6 minutes) | section 6: the wake plot (`scripts/plots.py` on the wake bench's raw file at tt) |
| `make crossings` on bd18bd1, with its clkgap and powerup benches again on 20c876a | the README, section 8 |
| model bench on copies of the cells, on the schematic at ss (design notes, section 12) | the attempts at the resolution row |
| synthesis of `rtl/pumod_ctrl.sv` (`make ctrl`) | the controller's cell area |
