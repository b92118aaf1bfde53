# PUMOD datasheet

## 1. Description

PUMOD is a duty-cycled, second-order, fully differential switched-capacitor delta-sigma
modulator for the sensor front end of an industrial or automotive monitoring chip, a hard
macro in IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd, sg13g2_stdcell). It converts a ±0.5 V
differential input about 0.6 V into a 1-bit stream at 2.56 MHz, an oversampling ratio of 128
over a 10 kHz band, and is converting 1.37 us after power-down is released. In power-down its
analog supply (VDDA) draws under 2 uA. Its first integrator is chopped, so its input-referred
offset is under 1 mV (0.26 to 0.91 mV in five mismatch samples at tt, section 12).

Two identical delaying integrators with coefficients of 1/2 (Cs = 1 pF, Ci = 2 pF) use one
folded-cascode OTA cell with gain-boosted cascodes and switched-capacitor common-mode
feedback; the first integrator's OTA is chopped at fs/2 (section 12). A StrongARM comparator with an SR latch forms the 1-bit quantiser, a two-phase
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

Unless a row names another run, figures come from the CI run named in section 13.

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
| Wake: bias current 2.0 us after PD falls, off its final value | at most 2 | 0.0026596 | % | ss | mixed | met |
| Wake: first integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.7967 | mV | ss | mixed | met |
| Wake: second integrator output common mode 2.0 us after PD falls, off its final value | at most 10 | 1.2231 | mV | ss | mixed | met |
| Wake: DVALID rises within 2.0 us of PD falling (converting within 2 us) | at most 2 | 1.3679 | us | ss | mixed | met |
| Wake within 1.0 us (stretch): bias current 1.0 us after PD falls, off its final value | at most 2 | 0.031186 | % | ss | mixed | met (stretch) |
| Wake within 1.0 us (stretch): first integrator output common mode 1.0 us after PD falls | at most 10 | 17.255 | mV | ss | mixed | missed (stretch) |
| Wake within 1.0 us (stretch): second integrator output common mode 1.0 us after PD falls | at most 10 | 17.88 | mV | ss | mixed | missed (stretch) |
| Convert at typical: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.625 |  | tt | mixed | met |
| Convert at every corner: ones density at +0.25 FS over 160 cycles after DVALID | at least 0.6, at most 0.65 | 0.61875 |  | ss | mixed | met |
| Convert under mismatch: five fixed-seed samples at typical, each within the limits | at least 0.6, at most 0.65 | 0.63125 |  | tt sample 1 | mixed | met |
| Stability: DC gain of the first integrator's OTA | at least 50 | 66.804 | dB | ss temp=125 | schematic | met |
| Stability: DC gain of the second integrator's OTA | at least 50 | 66.804 | dB | ss temp=125 | schematic | met |
| Stability: loaded phase margin of the first integrator's OTA | at least 60 | 90.998 | deg | ff temp=-40 | schematic | met |
| Stability: loaded phase margin of the second integrator's OTA | at least 60 | 70.444 | deg | ss temp=-40 | schematic | met |
| Stability: phase margin of the first OTA's common-mode loop | at least 45 | 70.161 | deg | ss temp=-40 | schematic | met |
| Stability: phase margin of the second OTA's common-mode loop | at least 45 | 63.916 | deg | ss temp=-40 | schematic | met |
| Start-up: bias reference current 30 us after a 10 us supply ramp (a zero-current state reads near 0) | at least 1 | 6.2927 | uA | ss temp=-40 | extracted | met |
| Start-up: bias reference current 10 us after the ramp, off its value at 30 us | at most 2 | 0 | % | tt temp=-40 | extracted | met |
| Sleep: VDDA current with PD high and the clock low, from a transient | at most 2 | 1.8843 | uA | ff | mixed | met |
| Power: active supply current, VDDA plus VDDD, averaged over the convert record | at most 700 | 311.92 | uA | tt | mixed | met |
| Resolution: peak SNDR of the model in the 10 kHz band | at least 76 | 78.66 | dB | ss temp=125 | model | met |
| Resolution (stretch): peak SNDR of the model in the 10 kHz band | at least 82 | 78.66 | dB | ss temp=125 | model | missed (stretch) |
| Model: ones density at +0.25 FS over 160 cycles after DVALID, at typical | at least 0.6, at most 0.65 | 0.625 |  | tt | model | met |
| Controller: failed checks of the self-checking bench around the model | at most 0 | 0 |  | tt | logic | met |
| Controller: outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | logic | met |
| Controller: violations after detailed routing in the stock sg13g2 flow | at most 0 | 0 |  | tt | stock flow | met |
| Controller: worst setup slack at the slow and fast corners, 5 % derate | at least 0 | 155.3 | ns | tt | stock flow | met |
| Controller: worst hold slack at the slow and fast corners, 5 % derate | at least 0 | 0.1221 | ns | tt | stock flow | met |
| Sampling switch: worst bootstrapped on-resistance over 0.3 to 0.9 V input | at most 1000 | 814.74 | Ohm | ss | extracted switch, kit cells driving it | met |
| OTA: DC gain with the outputs 0.3 V per side off the common mode | at least 50 | 43.401 | dB | ss temp=125 | schematic | missed |
| Power-up: DVALID stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | mixed | met |
| Power-up: DOUT stays low through a 10 us supply ramp with PD high | at most 0 | 0 |  | tt | mixed | met |
| Power-up: RST stays asserted from 90 % of VDDD until PD falls | at most 0 | 0 |  | tt | mixed | met |
| Power-up: DVALID rises within 2.0 us of PD falling after the ramp | at most 2 | 1.3678 | us | ss | mixed | met |
| Wake: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | mixed | met |
| Wake: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | mixed | met |
| Power-up: RST falls on the 3rd CLK rising edge after PD falls | at least 3, at most 3 | 3 |  | tt | mixed | met |
| Power-up: DVALID rises on the 4th CLK rising edge after PD falls | at least 4, at most 4 | 4 |  | tt | mixed | met |
| Clock: least non-overlap gap between the phase groups' last edges, at 50 % of VDDA | at least 1 | 1.378 | ns | ff temp=-40 | mixed | met |
| Clock: longest dead time from a group's first turn-off to the other's last turn-on | at most 8 | 7.0467 | ns | ss temp=125 | mixed | met |
| Clock: chopper edges while RST is asserted, and toggles missed or not clean after it falls | at most 0 | 0 |  | tt temp=-40 | mixed | met |
| Clock: least time both input chopper gates are low at a toggle, at 50 % of VDDA | at least 0.5 | 0.93117 | ns | ff temp=-40 | mixed | met |
| Clock: least time both output chopper gates are high at a toggle, at 50 % of VDDA | at least 0.5 | 0.83176 | ns | ff temp=-40 | mixed | met |
| Clock: least time from P1's fall to the first chopper gate leaving its rail, at a toggle | at least 0.1 | 0.23122 | ns | ff temp=-40 | mixed | met |
| Clock: least time from the last chopper gate reaching its rail, at a toggle, to P2's rise | at least 0.5 | 0.65377 | ns | ff temp=-40 | mixed | met |
| Chopped first integrator: input-referred offset with the chopper running, in each mismatch sample | at most 1 | 0.90847 | mV | tt sample 4 | extracted integrator, bias and clock generator | met |
| Settle: extracted first integrator, full-scale step to 0.1 %, worse of both step directions | at most 120 | 83.546 | ns | ss temp=-40 | extracted | met |

One row is missed and stands open: the OTA's gain with its outputs 0.3 V a side off the common
mode at ss 125 C (43.4 dB against 50 dB). Stretch rows gate nothing: wake within 1.0 us misses
on the output common modes (12.4 to 17.9 mV against 10 mV), and the 82 dB resolution stretch
is missed (78.7 dB at ss 125 C, section 8).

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
| bias current off its final value at 2.0 us | 0.0001 % | 0.0027 % | 0.0016 % | at most 2 % |
| first / second integrator common mode off final at 2.0 us | 0.04 / 0.24 mV | 1.80 / 1.22 mV | 0.29 / 0.10 mV | at most 10 mV |
| the same at 1.0 us (stretch) | 12.4 / 12.8 mV | 17.3 / 17.9 mV | 13.0 / 13.5 mV | at most 10 mV |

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
| active current, VDDA plus VDDD, mean over the convert record | 311.9 uA | tt, 1.2 V, 27 C, +0.25 FS | at most 700 uA |
| sleep current, VDDA, PD high and CLK low | 1.884 uA | ff, 1.26 V, 125 C | at most 2 uA |

On the blocks' own benches, each OTA drew 126 uA in its first cut, about 20 uA more since its
sinks were raised to the tail (not measured on the OTA alone), and the bias 33.3 uA at tt; the
comparator, clock generator and controller take the rest. In power-down every analog current
path is cut by PD. The VDDA sleep current was 1.676 uA before the chopper (CI run on
20c876a); the chop logic draws 0.192 uA of it at ff 125 C on its own block bench.

## 8. Resolution and noise

The resolution row is judged on the model, since a 64 us whole-circuit transient already
takes 29 to 33 minutes of one core in the CI run of section 13, and a spectrum needs about
130,000 clock periods. The model bench measures the blocks at the corner of its run (section 11) and runs the model on a tone
at 1972.66 Hz swept from -40 to -1 dBFS; the bit stream is decimated by a sinc3 filter by 32
to 80 kS/s, and the SNDR is taken in 0 to 10 kHz from a 4096-point FFT with a 7-term
Blackman-Harris window.

The model's figures in the CI run named in section 13 are listed below, one column a run of
the model bench. The resolution row is judged at ss, -40 and 125 C; the tt run serves the
convert row of the model. The first integrator is chopped (section 12).

| figure (model) | ss -40 C | ss 125 C | tt 27 C | row |
|---|---|---|---|---|
| peak SNDR in 0 to 10 kHz | 80.87 dB | 78.66 dB | 80.08 dB | at least 76 dB (met); 82 dB stretch (missed) |
| amplitude of the peak | -4 dBFS | -2 dBFS | -3 dBFS | |
| SNDR at -40 / -20 / -6 / -3 / -1 dBFS | 45.4 / 66.0 / 79.5 / 80.3 / 73.3 dB | 42.9 / 63.5 / 76.9 / 78.6 / 75.0 dB | 44.2 / 64.0 / 78.2 / 80.1 / 73.0 dB | |
| largest output at the peak, first / second integrator (differential) | 0.754 / 0.656 V | 0.785 / 0.820 V | 0.764 / 0.709 V | |
| OTA swing (gain down to 20 dB, differential) | 0.96 V | 0.82 V | 0.94 V | |
| ones density at +0.25 FS, 160 bits after DVALID | 0.625 | 0.625 | 0.625 | 0.600 to 0.650 at tt (met) |

PUMOD meets its resolution row on the model with 2.66 dB to spare: 78.66 dB at ss 125 C. The
SNDR rises about 1 dB a dB up to -6 dBFS and peaks at -4 to -2 dBFS; above it the second
integrator reaches the OTA's measured swing (0.82 V at ss 125 C from -2 dBFS, 0.96 V at
ss -40 C at -1 dBFS) and the SNDR falls. At ss 125 C the peak is set by that swing, not by
the noise: the -40 dBFS point (42.88 dB) extrapolates to 80.9 dB at -2 dBFS, and the -6 dBFS
point lies on that line.

<img src="img/pumod_spectrum.png" alt="output spectrum at the peak" width="640">

<img src="img/pumod_sndr.png" alt="SNDR against input amplitude" width="640">

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise that the model adds is an estimate. kT/C is 4kT/Cs per sample (two capacitors, both
phases), with Cs read from the integrator's netlist. The OTA's noise comes from a `.noise`
run of the first integrator closed in its integrate phase with its chopper held straight,
device by device without the gate and junction current noise, which the switched integrator
does not integrate. It is referred to the input by charge conservation on the virtual-ground
node over both phases: the virtual ground's sample at the end of P2 enters with weight 1,
while the sample at the end of P1 stays at the integrator's output, first-order shaped
(design review, R23). The white part per sample is therefore the closed loop's noise at the
OTA's input, and the in-band flicker enters at its continuous-time level. For the first
integrator the chopped devices' in-band flicker is taken out (section 12); the second
integrator takes the unchopped noise.

The block runs' noise figures are listed below (V^2, input-referred, differential).

| figure (estimate) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| kT/C per sample, 4kT/Cs | 1.17e-8 | 2.00e-8 | 1.66e-8 |
| OTA, white part at the virtual ground per sample | 1.60e-8 | 3.00e-8 | 2.11e-8 |
| OTA per sample, chopper straight (white part plus 128 times the in-band flicker): second integrator | 6.87e-8 | 1.35e-7 | 9.44e-8 |
| OTA per sample, chopped: first integrator | 2.52e-8 | 5.04e-8 | 3.41e-8 |
| OTA in 0 to 10 kHz, continuous-time, chopper straight | 4.13e-10 | 8.85e-10 | 5.79e-10 |

At ss 125 C the first integrator's in-band noise is about 43 % the OTA's white part
(2.3e-10 V^2), 29 % the flicker that the chopper leaves (1.6e-10 V^2) and 28 % kT/C
(1.6e-10 V^2): 5.5e-10 V^2, 23 uV rms, 81.6 dB under a -2 dBFS sine. Before the chopper it was
69 % flicker (model bench on 65fc26f; section 12).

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
| pumod_int, each of two (OTA with its choppers, switches, Cs and Ci arrays) | 120.22 x 508.66 um, 61,154 um^2 | drawn |
| pumod_bias | 134.20 x 38.41 um, 5,155 um^2 | drawn |
| pumod_clkgen | 80.40 x 27.62 um, 2,221 um^2 | drawn |
| pumod_cmp (11 MOS, 4 standard cells) | about 200 um^2 | estimate |
| pumod_ctrl (10 standard cells) | 278 um^2 of cells | synthesis; the stock flow's core is 72.9 um square at 5 % use, set by the platform's power grid |
| macro | about 0.15 mm^2 | estimate: the blocks and 15 % for the routes between them |

The drawn integrator is 3.1 times the plan's goal of 0.02 mm^2: its capacitor arrays with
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
- the second OTA's own load and noise: the second integrator takes the first OTA's figures
  with its chopper straight;
- the chopper switches' charge injection and clock feedthrough at each toggle, and the
  first integrator's ripple at fs/2 (section 12);
- the hold phase's own noise and settling (section 8), and clock jitter;
- the comparator's hysteresis and metastability, and the latch's kickback;
- the drawn OTA's wiring beyond the estimated loads of the block runs: the block runs use the
  OTA's schematic with Cs and Ci read from the drawn integrator's extraction.

## 12. Chopped first integrator

The first integrator's OTA is chopped at fs/2 (1.28 MHz). An input chopper of four NMOS
switches at the virtual grounds' level sits between the virtual grounds and the input pair's
gates, and an output chopper of four NMOS switches between the folding nodes and the NMOS
cascodes' sources, so that the input pair and the folding sinks are swapped together. The
clock generator toggles the chopper once a period, in the window between the falls of P1 and
of its delayed copy P1D: the input chopper breaks before it makes, the output chopper makes
before it breaks, and every chop edge is done before P2 rises, so each integrate phase runs
in one chopper state. Through RST and in power-down the chopper is static and straight. The
second integrator's chopper is tied straight. The top sources, the boosters and the mirrors
are not chopped.

The clock generator's chop figures (mixed, clkgap bench, every corner and both temperature
ends) are listed below.

| figure (mixed) | least | where | greatest | row |
|---|---|---|---|---|
| both input-chopper gates low at a toggle (break before make), at 50 % of VDDA | 0.931 ns | ff -40 C | 1.908 ns | at least 0.5 ns |
| both output-chopper gates high at a toggle (make before break), at 50 % of VDDA | 0.832 ns | ff -40 C | 1.695 ns | at least 0.5 ns |
| P1's fall to the first chopper gate leaving its rail | 0.231 ns | ff -40 C | 0.492 ns | at least 0.1 ns |
| last chopper gate at its rail to P2's rise | 0.654 ns | ff -40 C | 1.361 ns | at least 0.5 ns |
| chopper edges during RST, toggles missed or not clean (five toggles a run) | 0 | every run | 0 | at most 0 |

The first integrator's input-referred offset at zero input, drawn and extracted with the bias
and the clock generator, in five fixed-seed mismatch samples at tt (offset bench), is listed
below. The held figure is the same run with the chopper held straight through the clock
generator's RST pin.

| mismatch sample (tt) | 1 | 2 | 3 | 4 | 5 | row |
|---|---|---|---|---|---|---|
| offset, chopper running | -0.375 mV | -0.265 mV | +0.304 mV | -0.908 mV | -0.738 mV | at most 1.0 mV in each (met) |
| offset, chopper held straight | +0.677 mV | +1.094 mV | +0.473 mV | -0.414 mV | -0.781 mV | printed beside it |

The chopper removes the input pair's and the sinks' offset, but what it leaves is of the same
size here: the unchopped devices' offset (the boosters, their mirrors and the top sources,
about 0.56 mV sigma on the schematic) stays, and each toggle swaps the pair's gate
capacitance, about 140 fF, across the virtual grounds, which pumps the remaining difference
into the integrator with about 1.7 times its held weight (design notes, H8). The row is
0.1 % of full scale, 1.0 mV.

The chopper's effect on the model's noise (model, V^2 in 0 to 10 kHz at the input,
differential) is listed below. The chopped devices are the input pair and the folding sinks;
their in-band flicker is dropped and their flicker near the odd multiples of fs/2 is added.

| figure (estimate, V^2 in 0 to 10 kHz at the input) | ss -40 C | ss 125 C | tt 27 C |
|---|---|---|---|
| kT/C | 9.16e-11 | 1.56e-10 | 1.30e-10 |
| OTA, white part | 1.25e-10 | 2.34e-10 | 1.65e-10 |
| OTA, flicker with the chopper held straight | 4.11e-10 | 8.21e-10 | 5.72e-10 |
| of which the chopped devices' (input pair, folding sinks) | 3.42e-10 (83 %) | 6.65e-10 (81 %) | 4.74e-10 (83 %) |
| their flicker at the odd multiples of fs/2, folded back | 1.99e-12 | 3.81e-12 | 2.69e-12 |
| OTA, flicker with the chopper running | 7.18e-11 | 1.60e-10 | 1.01e-10 |
| in all, held straight | 6.28e-10 | 1.21e-9 | 8.67e-10 |
| in all, chopper running (first integrator) | 2.88e-10 | 5.50e-10 | 3.96e-10 |

With the chopper the in-band noise at ss 125 C is 43 % the OTA's white part, 29 % the
flicker of the devices that the chopper does not swap and 28 % kT/C; the white part and kT/C are what the next dB of noise would come
from.

The chopped noise is an estimate: ngspice's `.noise` needs an operating point and cannot run
a circuit that switches, so the model takes the straight state's device-by-device noise and
moves the chopped devices' part by fs/2 (design review, R27). The estimate leaves out the
chopper switches' charge injection and clock feedthrough at each toggle, the residual
ripple at fs/2 that the first integrator's output carries, any flicker that the loop folds
back from fs/2 by its nonlinearity, and the chopped devices' noise while the chop edges are
under way. The extra leak of the swapped gate capacitance, a finite-gain leak 1.25 to 1.29
times larger, and an offset that alternates with the chopper plus the unchopped part are in
the model.

The model's peak SNDR before and after the chopper is listed below.

| model's peak SNDR (resolution row, at least 76 dB at ss) | ss -40 C | ss 125 C | tt 27 C | run |
|---|---|---|---|---|
| before the chopper | 78.66 dB (-3 dBFS) | 77.10 dB (-2 dBFS) | 77.67 dB (-3 dBFS) | model bench on 65fc26f |
| with the chopper | 80.87 dB (-4 dBFS) | 78.66 dB (-2 dBFS) | 80.08 dB (-3 dBFS) | CI run of section 13 |

The plan's estimate of 79 to 80 dB at ss 125 C, from the flicker split of the attempt N5, is
not reached there: 78.66 dB. The noise would allow about 80.9 dB at -2 dBFS (section 8),
but at that amplitude the second integrator reaches the OTA's swing at ss 125 C, 0.82 V,
and the distortion sets the peak. The OTA's gain at full swing (section 5, missed) is what
limits the resolution at ss 125 C now.

## 13. Runs

Every figure of this datasheet comes from one of the runs below.

| run | what it gives |
|---|---|
| CI run of 2026-12-25 on a clean clone of 002fab7 (`.ci/run`, empty HOME, 8 cores): `signoff run signoff/pumod.toml` and `signoff run signoff/pumod_int.toml` | sections 5 to 12: every row, the power figures, the model's figures with the chopped first integrator, the chopper's figures, the areas of the drawn cells |
| CI run of 2026-12-25 on a clean clone of a5651de, with the same figures to the last printed digit | the spectrum, SNDR and wake plots (`scripts/plots.py` on that run's model folder at ss 125 C and its wake bench's raw file at tt) |
| model bench on 65fc26f (`signoff sim signoff/pumod.toml model --corner tt,ss -j 3`), the first commit that refers the OTA's noise by charge conservation | sections 8 and 12: the model's figures before the chopper |
| CI run of 2026-12-24 on a clean clone of 20c876a (`.ci/run`, empty HOME, 8 cores) | sections 7 and 12: the figures before the chopper (sleep current) |
| `make crossings` on a clean clone of 002fab7 | the README, section 8 |
| block bench of the chop logic before it was drawn (design notes, H5) | section 7: the chop logic's sleep current |
| model bench on copies of the cells, on the schematic at ss (design notes, section 12) | the attempts at the resolution row |
| synthesis of `rtl/pumod_ctrl.sv` (`make ctrl`) | the controller's cell area |
