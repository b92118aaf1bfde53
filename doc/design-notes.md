# PUMOD design notes

Each design failure met while building the circuit, with its cause and the fix that is now
in the design. Figures come from scratch benches of each block unless a bench of
`signoff/pumod.toml` is named.

## 1. Bias (pumod_bias)

| # | failure | cause | fix |
|---|---|---|---|
| B1 | The start-up kick stayed half on while the loop ran, adding current when cold | One 0.15u/20u PMOS pull-up on the sense node gave about 370 nA, as much as the sense NMOS sank, so the sense node sat at 0.45 V | Five 0.15u/30u PMOS in series (tens of nA) and a 2u/2u sense device |
| B2 | Mirror outputs ran 25 to 30 % above the core current | DIBL of plain 2u-long NMOS in weak inversion between 0.25 V and 0.6 V of Vds | Self-cascode mirror pairs (gates tied, top device 4 times the W/L of the bottom) |
| B3 | Sleep current of 1.59 uA at ff, 1.26 V, 125 C | Weak-inversion devices at Vgs = 0 leak about 1.7 % of their on current there | PD-opened series NMOS in the outputs and the K-side branch, and the core cut to 2.5 uA with 1:4 mirrors (sleep 0.13 uA) |
| B4 | VCMI spread from 0.15 to 0.37 V over corners | A current that rises with temperature, driven into a resistor | A diode made like the core device across the resistor: 0.20 to 0.29 V |
| B5 | The VCMI source XMC/XMCC gave less than 4 x XM4's current: VCMI 8.5 mV (4 %) under the intended value at tt -40 C (start bench) | Two 5u fingers against XM4's 2.5u: the narrow-width effect does not scale | Four 2.5u units of XM4 (ng = 4), drawn beside it: VCMI 0.2252 V at tt -40 C, 0.2825 V at 125 C (extracted) |

## 2. Comparator (pumod_cmp)

| # | failure | cause | fix |
|---|---|---|---|
| C1 | More than 1 mV of offset toward the previous decision, so +1 mV was not resolved | The NAND SR latch loaded the StrongARM outputs with a state-dependent capacitance | Equal inverters after the StrongARM, then a NOR latch |

## 3. Clock generator (pumod_clkgen)

| # | failure | cause | fix |
|---|---|---|---|
| K1 | P1D stuck at 0.89 V, nothing toggled | SPICE names are case-insensitive, so internal nets named p1d, d2p, d2n were the ports P1D, D2P, D2N | Distinct internal names (ph1, ph1d, dp, dn) |
| K2 | Operating point failed at ss with 'timestep too small' | Supplies at full value at t = 0 with latches undecided | The block's own test ramps supplies, PD and Y from 0 over 5 ns |
| K3 | Sleep leakage of 500 nA at ff, 125 C (budget 300 nA) | Every cell on VDDA; delay gates leak about 40 nA and a low inv_2 about 32 nA each. A long-L NMOS footer leaks more in this kit than a short one | A PD-controlled PMOS header (40u/0.5u) for the cells that are low in sleep, and stacked NAND output stages on VDDA: 51 nA. The header was later removed again (M2 below) |
| K4 | The gated rail drooped 160 mV at ff and P1 dipped below 90 % as P1D rose | 20u header with no reservoir | 40u header and a 1 pF MIM reservoir: 85 mV |
| K5 | Non-overlap gaps of 0.48 ns at ff | One sd3 delay cell gives only 0.4 ns and barely tracks the corner | Chains of sd3 + sd3 + sd1 |
| K6 | The internal P2D delay was 0.94 ns at ff (1 ns wanted) | Chain one stage short | A fourth stage (sd2) in the P2D chain |
| K7 | Non-overlap gap of 0.88 ns at ff, 1.26 V, -40 C, against 1.0 ns (clkgap bench in the whole modulator); 1.08 ns at ff 125 C | The gap is least where the cells are fastest, at ff cold, and the block bench of K5 and the ff corner are hot | A fourth stage (sd1) after the three sd3 in each non-overlap chain: 1.15 ns at ff -40 C, dead time at most 6.4 ns (ss 125 C), sleep 1.59 uA at ff 125 C (wake bench). An sd3 in place of the chains' sd1 gave only 1.04 ns; the clkgap rows now hold at both temperature ends |
| K8 | With the RC stages of R18 (below) at 6u x 6u in every stage, the clkgap run at ff -40 C stopped with 'timestep too small' at 1.863 us, as P1D rose 4.4 ns after a CLK edge; the first NaN was in a PMOS of the first integrator's OTA, with no wild iterate before it (debugging aid of section 7). The other five runs completed, the dead time 7.03 ns at ss -40 C | Not isolated by a run: the PSP runaway of section 7, met at edge times that the new stages moved | 5.5u x 5.5u capacitors (D2: 6u x 6u, K9) for a shorter dead time: all six clkgap runs complete (gap 1.37 ns at ff -40 C, dead time 6.62 ns at ss -40 C). The stop was not made to recur, so a later change of the phases' timing may meet it again |
| K9 | With 5.5u x 5.5u in every stage, D2P and D2N fell only 0.95 ns after P2 at ff -40 C (1 ns wanted, K6; P1D 0.98 ns after P1) | The D2 stage's and gates are fast at ff cold, and an RC stage hardly slows when cold | 6u x 6u in D2: 1.09 ns at ff -40 C, 1.10 ns at ff 125 C (dlygate chains: 1.07 and 1.36 ns) |
| K10 | With the RC stages (below) merged with the controller of section 9 (S18), the OTA of S14 and the settle deck of S13, the convert run at ss (-40 C, 1.14 V) stopped with 'timestep too small' at 24.52 us, NaN first on the first integrator's OTA tail node (`signoff sim signoff/pumod.toml convert --corner tt,ss,ff --samples 0 -j 3`; tt and ff completed with 0.625, 310.71 and 502.12 uA) | The debugging aid of section 7 on a copy of the ss run counted 7 time points with a wild PSP iterate before the stop (to 94 V, in the bootstrapped switches' PMOS XM6 of both integrators, then the NaN), every one 8.46 to 8.62 ns after a rising CLK edge: at ss -40 C the RC stages put the last switching of a period (the bootstrapped switches following the delayed phase) just past the 8 ns of step-control corners that `benches/clock.inc` gives each edge, where steps grow again | Taken back: the clock generator keeps its dlygate4sd chains (the cell of 9590164). Longer corner windows would cost about as much run time as the RC stages save (the windows hold 92 % of a run's iterations, section 9, S14). The RC stages stay on branch r18-clk (c950157) for a later clock generator whose last edge at ss -40 C falls well inside the window |

R18 (fewer simulated devices), tried and taken back (K8 to K10): the four dlygate4sd chains
(sixteen cells, 128 of the block's 240 PSP instances) as RC stages, an rppd of 40u into a
cap_cmim and two inv_1 each, which leaves 128 PSP instances in the extraction instead of 240.
An RC delay follows the resistor and capacitor corners rather than the MOS corners: on branch
r18-clk the clkgap bench on the drawn cell gave a least gap of 1.37 ns (ff -40 C; the chains
1.36 ns) and a longest dead time of 6.62 ns (ss -40 C; the chains 7.04 ns at ss 125 C), and
the wake bench at ff a sleep current of 1.12 uA (the chains 1.68 uA). Merged with the other
changes of section 9, it stopped the convert run at ss (K10), so the block is as before.

## 4. Controller gate netlist

| # | failure | cause | fix |
|---|---|---|---|
| L1 | ngspice stopped with 'unknown subckt' on the controller's cells | signoff includes a netlist key as it is, without the kit cells it instantiates | The netlist writer appends the kit's subcircuits that the netlist uses (decks that also use them get 'redefinition ignored' warnings) |
| L2 | Five inverters fed the flip-flops' RESET_B | Synthesis kept one inverter per register | opt_merge before mapping, so one inverter serves all |

## 5. OTA (pumod_ota)

| # | failure | cause | fix |
|---|---|---|---|
| A1 | A plain folded cascode gave 54.5 dB at tt and 44 to 49 dB at 125 C | sg13_lv NMOS has gm/gds of only about 20 at 0.15 to 0.2 V of Vds, which holds the NMOS side near 1 MOhm | PMOS-input boosters on the NMOS cascodes, referenced to the sink reference's drain |
| A2 | 12 degrees of hold-phase margin on OTA2 with the first boosters | The booster loop rang against the folding-node pole | 200 fF on each booster output (booster unity gain near 25 MHz) |
| A3 | Hold-phase margin of 60 degrees with 10 uA cascode branches | Folding-node pole too low | 15 uA branches and L = 0.5 um cascodes |
| A4 | PMOS cascode in triode at 0.9 V out | Cascode bias diode at 1u/3u sat too low | Diode at cascode current density plus an rppd drop |
| A5 | Sink Vds of 0.06 V at ss -40 C | The bias current is only 6.5 uA there and a long-L diode tracked badly | Sink Vds set as bias current times an rppd resistor |
| A6 | Sleep of 1.32 uA at ff 125 C | Outputs pulled to VDDA put the supply across the NMOS stacks; off mirrors leaked into the PD clamps | Outputs to VSS in power-down, PD cuts in series with clamped mirror outputs, Cr/Cc raised to 3 for the larger preset |
| A7 | Gain with the outputs 0.3 V off the common mode is 44.9 dB at ss 125 C (open) | At 0.9 V out the PMOS stack (top source and cascode) has 0.24 V, where two devices in weak inversion need about 4 kT/q each, 0.27 V at 125 C: at ss 125 C the cascode sat at 0.06 V and the top source at 0.18 V (operating point of the stab bench's swing fixture) | Not fixed; five recorded attempts, stab bench at ss, tt and ff, both temperature ends: (1) the cascode bias moved 60 to 90 mV towards VDDA (XRCP 40u and 32u): 40.8 and 41.2 dB, and the gain at the common mode fell to 55.5 dB; (2) no PMOS cascode, one 100u/4u top source: 43.7 dB, gain at the common mode 53.6 dB; (3) a 200u/4u top source and a sink drop cut by a quarter: 46.7 dB, gain at the common mode 52.7 dB; (4) the PMOS stack at half the current density (100u cascodes and top sources): 45.9 dB, but the top sources' gates load CMC so that the output common mode 1 us after wake-up rose from 11 to 24 mV at ss; (5) as adopted with A9, cascodes at 0.25 uA/um and top sources at 0.5 uA/um: 42.9 dB. The row stands open with its reason; a gain-boosted PMOS cascode, which needs a folded booster because its input sits 0.1 V under VDDA, or a two-stage OTA would be the next steps |
| A9 | Settle of 104.8 ns at ss -40 C against 120 ns, too little room for the extraction | The output slewed with 15 uA upwards and 25 uA downwards: the folding sinks (40 uA) were less than the tail (50 uA), so the top sources ran out first, and the unequal slewing moved the output common mode by 0.15 V, which the switched-capacitor CMFB took another 40 ns to bring back (waveform of the settle bench at ss -40 C) | Sinks equal to the tail (50 uA), cascode branches and top sources 25 uA: 25 uA both ways and no common-mode kick; 59 ns at ss -40 C on the schematic, and the second OTA's hold-phase margin rose from 65.6 to 71.3 degrees. Cost: 20 uA more an OTA |
| A8 | A transient CM step in the stab bench stopped with 'timestep too small' | The 1 GH inductors of the operating point in a transient | Taken out of the bench; the CM loop's settling is seen in the wake bench |
| A10 | With the folding sinks drawn as 5 fingers of 10 um and their reference XMR as one 10 um finger (review finding R18), the stab bench's DC gain at ss -40 C fell from 70.31 to 68.16 dB and at tt -40 C from 71.43 to 70.06 dB | XMR is the reference of XMN1 and XMQN1 (single 5 um fingers) as well as of the sinks. In the kit's model a 10u/1u NMOS finger carries 1.2 to 1.7 times the current of two 5u/1u fingers at the same gate voltage (single devices swept from 0.30 to 0.45 V, Vds 0.3 V: 1.50 times at 0.35 V at ss -40 C, 1.23 times at tt 27 C). At the stab bench's operating point at ss -40 C, XMN1 and XMQN1 ran at 2.08 uA instead of 3.18 uA, VCP rose by 60 mV and the top sources' Vsd fell from 0.114 to 0.074 V | XMR back to two 5 um fingers and the sinks to ten, the unit of all four mirrors; the tail, its reference and the input pair keep their fewer fingers (section 9, S14). The sinks could take 10 um fingers only with XMN1 and XMQN1 drawn in the same unit |

## 6. Integrator and whole modulator

| # | failure | cause | fix |
|---|---|---|---|
| M1 | With zero input the first integrator ramped 0.25 V a cycle to the rail | Sign error: with Ci from the opposite output to the P-side virtual ground the integrator inverts, so the DAC added to the error | The P-side virtual ground goes to the OTA's inverting input and Ci to OUTP on the same side |
| M2 | The whole-modulator transients stopped with 'timestep too small' at a clock edge, anywhere from 0.1 to 63 us into the run; the node that ngspice names is only the first free node of the matrix | A Newton iterate of the kit's PSP model ran away (terminals at hundreds to over 1000 V) when one time step spanned a fast regenerative transition; PSP then returned NaN, and ngspice's retries start from that iterate, so the run stops. Most runaways were in the bootstrapped switches at P1D's rise, where node P (about 2 fF, no wire load) regenerates with the boosted gate; the rest in delay cells, flip-flops and the comparator's output inverters just after CLK edges, and once in the supply ramp | Fixed: every internal net of the bootstrapped switch carries its wire load (3 fF on P), and the whole-circuit decks put step-control corners on the straight segments of their sources (`benches/clock.inc`, `benches/supply_release.inc`), so each CLK edge and the 8 ns after it are taken in steps of at most 0.1 ns, with a 5 ns maximum step elsewhere. Attempts and counts in section 7 |
| M5 | The powerup bench stopped with 'timestep too small' at tt under trapezoidal integration | Same as M2 | Gear integration at reltol 1e-3 for that deck; it takes the step-control corners of M2 too |
| M3 | The settle bench's operating point failed at tt -40 C | A DC solution with latches and a bootstrap loop undecided | The whole-circuit and settle benches ramp the supplies from 0 in 20 ns with PD high and start with uic |
| M4 | A long P2 ended with the output outside the band of its final value | The final value was averaged up to the P2 falling edge, whose switch charge moves the output | The final value is taken from the 20 ns ending 2 ns before P2 falls |

## 7. Convergence of the whole-circuit runs (M2)

The attempts on M2 are listed below. They were run on copies of the convert deck outside
the configuration, one ngspice thread each, with the kit's model card unchanged. The count
is the number of time points at which some PSP instance saw an iterate beyond ±20 V,
logged by a wrapper around the model's evaluation (a debugging aid kept outside the
project); a NaN, and so a stop, only ever followed such a point. Run times were taken with
four to ten runs sharing the eight cores, so they compare only within a group.

| # | deck | first 4 us at tt (count, run time) | whole 64.3 us runs |
|---|---|---|---|
| 1 | trapezoidal, reltol 1e-3, 1 ns maximum step, CLK as a pulse (the deck of the first cut) | 27 in 64 s (ff: 22 in 60 s) | stopped in 12 of 14 runs (review of the first cut) |
| 2 | as 1 with trtol 0.3 | 2 in 120 s (ff: 1 in 120 s) | not run |
| 3 | as 2 with a 5 ns maximum step | 6 in 107 s | not run |
| 4 | CLK as a PWL with corners every 0.25 ns in each edge, 5 ns maximum step | 3 in 42 s (ff: 8 in 37 s) | not run |
| 5 | as 4 with trtol 0.3 | 0 in 106 s | not run: 2.5 times the run time of 4 |
| 6 | as 4 with corners every 0.5 ns for 6 ns after each edge | 0 in 43 s (ff: 1 in 40 s, in the supply ramp) | not run |
| 7 | as 6 with corners every 1 ns in the supply ramps and every 0.5 ns for 6 ns after PD falls | not run | tt, ss, ff and mismatch seeds 2, 4 and 5 completed with 11 to 44 points each; seeds 3 and 6 stopped at 20.6 and 35.8 us with NaN after runaways in the bootstrapped switches (to 1259 V) |
| 8 | as 7 with 3 fF on the bootstrapped switch's node P (first 5.5 us, mismatch seed 3) | not run | 2 points in 5.5 us, none in a switch (7 gave 10 there) |
| 9 | as 8 with corners every 0.25 ns for 8 ns after each edge and every 0.5 ns for 40 ns after PD falls (the decks now) | not run | tt, ss, ff, mismatch seeds 1 to 6, and -0.25 FS and 0 FS at tt, eleven runs, all completed; no point in ten of them and one at 21 V in seed 3, at the first comparator decision; 850 to 960 s each with up to ten runs on eight cores |
| 10 | as 9 with the corners after each CLK ramp 0.5 ns apart, on the drawn, extracted integrator | not run | tt, ss and ff completed outside CI: 0.625 at each, 312.18, 197.27 and 504.56 uA (attempt 9 on the same extracted integrator at tt: 0.625 and 312.22 uA in 1775 s; attempt 10: 1396 s at tt, with three to seven runs sharing the cores). In the CI run on 289c76a mismatch sample 3 stopped with 'timestep too small' at 12.41 us, 6 ns after a rising CLK edge, inside the loosened window, and the run took 307 CPU minutes; reverted to attempt 9 |

Attempt 9 is what the decks hold. On the drawn integrator its extraction makes a convert run about 1.7 to 2 times as long as on the schematic (wake at ss: 6.5 against 3.75 minutes); attempt 10 took back about a fifth of that but let a mismatch sample stop, so the CPU time of CI stands over the bound of review finding R18 (README, section 5).

With attempt 9, on the schematic integrator, the ones densities at +0.25 FS were
0.625 at tt, ss and ff and 0.619, 0.631, 0.625, 0.625, 0.631 and 0.619 for seeds 1 to 6
(the configuration's five mismatch samples are seeds 1 to 5); -0.25 FS gives 0.375 and 0 FS
0.500. The same densities came out of the signoff runs named in the README; in the run on
faa33bc the convert runs took 880 to 915 s each with eight runs on eight cores.

The load on P costs some boost: the switch's worst on-resistance rose from 749 to 869 Ohm
at ss, -40 C, 1.14 V (switch bench; the project row allows 1 kOhm). The likely cause, not
isolated by a run, is that M5 and M6 conduct together for longer while P1D rises, draining
more of the boost capacitor's charge through M6. Drawn, P carries its wiring (about 6 fF)
instead of the estimate, and the boost capacitor is 200 fF (section 8, L1).

## 8. Drawn cells (layout/pumod_int.py, pumod_ota.py, pumod_bootsw.py, pumod_clkgen.py, pumod_bias.py)

Failures met while drawing the integrator, each found on the extracted netlist with the
settle bench of `signoff/pumod_int.toml` or the switch bench, and the fix now drawn; L13 is a
failure of the layout build itself.

| # | failure | cause | fix |
|---|---|---|---|
| L1 | The extracted bootstrapped switch stayed off at ss -40 C: the first step of the settle bench was 0 V | The drawn wiring loaded G (about 8 fF) and TOP (about 6 fF) and coupled G to P by 2.6 fF, where the schematic had estimated 3 fF each; G stayed low, so M6 held P at TOP and M2 held TOP at VDDA | Boost capacitor beside the PMOS row so that TOP is short, a VDDA track between G and P (0.6 fF); the switch then worked but gave 1001 Ohm at ss -40 C (switch bench on the drawn cell), so the boost capacitor went from 150 to 200 fF: 815 Ohm |
| L2 | The rising step of the settle bench read 196 ns at ss | The switch's IN and OUT tracks ran side by side (2.1 fF), so the input's own step kicked the output by 0.52 mV, just over the 0.5 mV band | The P track runs between them (0.69 fF): 63 ns |
| L3 | 43 fF between XP and XN | Array tracks ran over units of the other side | Tracks in the gaps between columns: 24 fF |
| L4 | XP and XN ran beside IB and P1 on Metal3 next to the OTA | Channel order | VSS shields between them: XP to all clocks 0.25 fF |
| L5 | OUTP carried 8 fF more wiring than OUTN in the first OTA layout, and 6.3 against 1.7 fF to CMC | The sense capacitors' leads and the two outputs' trunks and tracks were not mirrored | Mirrored trunk columns and a track order that gives the two halves alike neighbours: 47.0 and 46.4 fF |
| L6 | signoff's LVS refused the schematics of the OTA and the switch | They held estimated wire loads (`cparasitic`), which no layout draws | The drawn cells' schematics carry no estimate; the stab bench, which runs the OTA's schematic alone, loads its ports with the extracted wiring |
| L7 | The first DRC of the drawn clock generator failed: off-grid shapes and Via1 spacing in the VSS straps | Via centres off the 5 nm grid; Via1s of the VSS straps closer than the spacing rule | Via centres on the grid and the straps' Via1s spaced apart in the script: DRC clean, LVS 210 devices matched |
| L8 | LVS of the drawn bias reported the five 0.15 um wide start-up PMOS as 0.3 um | The kit's pmos PCell draws a 0.3 um active for w = 0.15u | The start-up chain drawn by the script itself (active, poly, contacts) at 0.15 um |
| L9 | With the bias drawn, the planted fault no_startup would no longer be caught | The fault's patch changed only the schematic, while the start bench now simulates the extraction of the unchanged layout | The patch removes the kick from the layout script too; LVS still matches, and start_current reads 0.00015 uA at ss -40 C |
| L10 | Once the clock generator was drawn, the settle bench lost the 20 fF route of each clock phase | The estimate stood inside the clock generator's schematic, which a drawn cell may not hold | The route estimates of the level above (as in `cells/pumod.spice`) stand in the settle bench |
| L11 | The first DRC of the OTA with fewer fingers (S14) failed Cnt.b (contact spacing, 0.18 um) at four places, on the top and bottom edges of the tap rings of the tail's row and of the sinks' row (then drawn with 10 um fingers, A10) | The ring's contacts along an edge stopped only at the ring's inner corner, so the last one could lie 0.12 to 0.16 um from the corner contact, depending on the ring's length; the old lengths happened to clear it | The script stops 0.34 um (centre to centre) short of the corner contact: DRC clean, LVS matched |
| L12 | After S14, OUTP carried 151.5 fF of extracted wiring against 147.2 fF on OUTN (146.5 and 147.3 fF before) | The integrator's script gives the OTA's side exits in the order of the port trunks' lengths; PD's trunk grew from 71.7 to 97.2 um and passed OUTP's, so OUTP lost the outermost slot on its side and gained a second VSS shield, while OUTN kept the outermost slot on the other side | The outputs take the outermost slots on both sides whatever the other trunks' lengths (`layout/pumod_int.py`): 146.5 and 147.3 fF |
| L13 | In a CI run on a clean clone of ee9f60b (design review, R34) the planted fault no_startup's build of the bias stopped with FileNotFoundError while another fault's copy built its layout, and the fault counted as an error: SIGNOFF FAIL | IHP's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after the import; every KLayout run shared TMPDIR=/tmp | Each KLayout run of the Makefile gets a temporary folder of its own (`mktemp -d`), removed after it; `tests/test_layout_build.py` builds six copies at once, five rounds: it failed in each of three runs on a clone of ee9f60b and passed in each of nine with the fix |

## 9. CI time (review finding R18)

After the integrator was drawn the CI run took 331 CPU minutes (README, section 5), over the
bound of 200. The attempts are listed below; of them S11 and S14 (fewer fingers) and S13 (the settle deck's corners) stand. The first group was run on copies of the
convert deck cut to its first 6 us at tt, on the circuit of commit 07b3f26, one ngspice
thread each with three to seven runs sharing the eight cores; 'iterations' is ngspice's
count of Newton iterations, the steadier measure of cost, and 'wild' the count of time points
with a PSP iterate beyond ±20 V (section 7). The deck as it was: 28,580 iterations, 7,321
time points (342 rejected), 190.6 s.

| # | change | first 6 us at tt | taken? |
|---|---|---|---|
| S1 | abstol 1e-10 | 27,912 iterations, 7,288 points | no: no gain |
| S2 | vntol 1e-5 | 28,102 iterations, 7,309 points | no: no gain |
| S3 | chgtol 1e-13 | 23,647 iterations (-17 %), 6,053 points, 2 rejected, 0 wild | taken in eff56fc, taken back: see below |
| S4 | chgtol 1e-12 | 23,697 iterations | no: no more than S3 |
| S5 | 10 ns maximum step | 27,823 iterations, 6,808 points, 4 wild (the deck as it was: 0) | no |
| S6 | S3 with S5 | 22,962 iterations, 4 wild; the whole 64.3 us run at tt, on the circuit of 07b3f26 with the clock generator drawn, gave a ones density of 0.600 against 0.625 with the deck as it was on that circuit (312.31 and 312.30 uA) | no: not the same density |
| S7 | S6 with the corners after each CLK ramp 0.25 ns apart for 3 ns, then 0.5 ns | 20,494 iterations against S6's 22,962 | no: attempt 10 of section 7 stopped inside such a window |
| S8 | S6 with no corners after the ramp; the step held near 0.1 ns by the truncation error of a capacitor driven by a windowed sine pair (a bench-only node) | 25,310 iterations, 1,076 points rejected, 3 wild | no: slower |
| S9 | S3 with the KLU solver | 139.8 s against 136.3 s | no: no gain |
| S10 | S3 with the corners 0.3 ns apart (steps up to 0.12 ns) | 22,523 iterations against 23,840 (on the circuit of S11), 0 wild | no: 5 % for a step larger than any run so far |

More changes were made in the circuit and in the settle deck:

- S11, the OTA's cascodes and top sources drawn with 4 or 8 fingers of 10 to 12.5 um
  instead of 10 or 20 of 4 to 5 um (`cells/pumod_ota.spice`; the mirrors keep the unit
  finger of their references). Each drawn finger is one PSP instance of the extraction: the
  integrator went from 250 to 202 devices, and the stab rows moved by less than 0.8 dB and
  0.1 degree at ss (gain 65.58 dB at ss 125 C, margin 73.79 degrees at ss -40 C). With the
  bias and the clock generator now drawn too, the first 6 us at tt take 23,840 iterations
  (S3's deck) against 28,580, and the whole convert run at tt gave 0.625 and 310.41 uA in
  1,478 s with S3's deck, against 0.625 and 310.40 uA in 1,738 s with the deck as it was
  (two runs sharing the machine, on a copy of the work tree that was then committed as
  eff56fc).
- S3 taken back. In the CI run on 66b5db0 the powerup bench at ff (125 C, 1.26 V) gave
  DVALID 0.586 us after PD fell, on the 2nd CLK edge with RST, where the controller's shift
  register gives RST on the 3rd edge and DVALID on the 4th (1.368 us at tt and ss, and in
  the wake bench at ff). The same deck without chgtol, on the same commit, gives 1.3675 us.
  Two stages of the register moved on one edge: a wrong logic result that the row (at most
  2 us) did not catch. The likely cause, not isolated by a run, is that a flip-flop's
  internal nodes hold charges well under 1e-13 C, so that with that floor the
  truncation-error test no longer resolves the master-slave hand-over at an edge. The
  whole-circuit decks are back to ngspice's default chgtol.
- S12, the settle deck's maximum step from 0.25 to 1 ns: 41,784 iterations against 68,853
  and 172 s against 317 s at tt -40 C; the settle time 47.13 against 47.56 ns. chgtol 1e-13
  there moved the falling step's final value by 0.37 mV, most of the 0.5 mV band, so it was
  not used. In the CI run on eff56fc the settle run at ff -40 C stopped with 'timestep too
  small' at 3.639 us, the CLK edge that ends the first long P2 (the runaway of section 7: the
  settle deck has no step-control corners), while the other five corners gave 36.76 to
  67.43 ns; the deck went back to 0.25 ns.
- S13, step-control corners in the settle deck and a 1 ns maximum step. Every 1 ns edge
  of its sources (the fifteen CLK edges, PD, RST, Y and the input) carries PWL corners
  0.25 ns apart through the ramp and the 8 ns after it, as `benches/clock.inc` does (PD:
  then 0.5 ns apart to 40 ns); the waveforms are unchanged, gear and reltol 1e-4 stay. On
  copies of the CI run folders of 9590164 at ff -40 C, the two decks run at the same time:
  43,971 iterations, 12,289 time points (1,865 rejected) and 416 s user time, against
  66,817, 23,391 (2,256) and 602 s; at tt -40 C 44,066 iterations and 387 s against
  66,456 and 567 s. No time point with a wild PSP iterate at ff, tt and ss -40 C. Within
  9 ns of a CLK edge 6,533 points against 4,953; elsewhere the step is the 1 ns maximum.
  `signoff sim signoff/pumod_int.toml settle --corner tt,ss,ff -j 3`: all six runs
  completed, 2,149 CPU s for the six (358 s a run, with seven to eight runs on the eight
  cores). Settle times against the CI run of the old deck on 9590164: tt -40 C 48.19
  (48.63), tt 125 C 36.86 (37.36), ss -40 C 67.42 (67.69), ss 125 C 49.68 (50.04), ff
  -40 C 36.72 (37.31), ff 125 C 36.78 (36.00) ns; the final values moved by at most
  35 uV (ss -40 C). The settle times move by -0.59 to +0.77 ns because the tails of the
  long P2 phases now take 1 ns steps: at ff -40 C the output differs by 0.1 to 0.3 mV in
  the 10 ns before it enters the 0.5 mV band. A 2 ns maximum step (ff -40 C: 40.16 ns,
  39,431 iterations) and a 5 ns one (ff -40 C: 44.25 ns, 36,983 iterations; ss -40 C:
  77.65 ns) moved the figures by 3 to 10 ns: not used. Taken with 1 ns.
- S14, the OTA's tail, its reference and the input pair drawn with fewer, wider fingers, same
  W and L (`cells/pumod_ota.spice`, `layout/pumod_ota.py`): the tail XMT 5 fingers of 5 um
  instead of 10 of 2.5 um, with XMIB and XMRB one 5 um finger each (the tail and the sink
  reference copy the same unit), and XM1/XM2 4 fingers of 15 um instead of 10 of 6 um, drawn
  as a cross-coupled quad (rows AABB over BBAA, a dummy at each row end). The folding sinks
  stay at 10 fingers of 5 um: drawn as 5 of 10 um they lost the unit of XMN1 and XMQN1
  (section 5, A10). The extracted integrator went from 202 to 183 PSP instances (the whole
  circuit from 917 to 879); the OTA grew from 233.56 to 254.06 um in height (the pair's and the
  tail's rows are taller and no wider), and the integrator from 120.22 x 471.60 um (56,698
  um^2) to 120.22 x 492.10 um (59,163 um^2). DRC clean and LVS matched (`signoff run
  signoff/pumod_int.toml --only drc,lvs,pex`). Stab bench on the schematic, new (old):
  DC gain 70.44 (70.31) dB at ss -40 C, 65.69 (65.54) at ss 125 C, 71.90 (71.92) at ff -40 C;
  OTA2 hold-phase margin 73.72 (73.85) degrees at ss -40 C; CMFB2 margin 63.93 (64.22) at
  ss -40 C; gain 0.3 V off the common mode 43.30 (43.37) dB at ss 125 C (A7, still open).
  Settle on the extraction (`signoff sim signoff/pumod_int.toml settle`), new (old):
  68.90 (67.69) ns at ss -40 C, 51.17 (50.04) at ss 125 C, 49.34 (48.63) at tt -40 C, 38.20
  (37.36) at tt 125 C, 37.84 (37.31) at ff -40 C, 28.33 (36.00) at ff 125 C, against 120 ns. Model bench: ones density 0.625 (0.625) and peak
  SNDR 72.86 (72.91) dB at tt, 0.625 (0.625) and 74.13 (74.03) dB at ss -40 C, 0.61875
  (0.61875) and 72.08 (72.27) dB at ss 125 C. The model bench's integrator step (`int_step.sp`)
  at tt 125 C, which no row runs, stopped with 'timestep too small' at 0.2 ps. The OTA was not
  the cause: the fixture held the next stage's plates through 1 GH inductors that stayed in the
  transient, and the first time steps failed to converge on the old schematic too (six rejected
  steps, then it ran on); with the new OTA the retries ended in a runaway at XMBP instead.
  Mended in the decks, with the step figures at the other corners within 0.11 % (section 11, D6).

Measured after the CI run on 9590164, on copies of that run's convert deck (tt) cut to its
first 6 us, one ngspice thread each; times compare only between runs made under the same load.
The deck as it is: 27,645 Newton iterations, 7,282 time points (248 rejected), 274 s alone on
the machine.

| # | change | first 6 us at tt | taken? |
|---|---|---|---|
| S15 | none: the model's evaluations counted per time point (a wrapper around the model's evaluation, outside the project, first 4 us) | of about 1,600 iterations a clock period after the wake, 758 fall in the 8 ns after the rising CLK edge and 711 in the 8 ns after the falling one (92 %), at 20 to 25 time points a nanosecond and about 4 iterations a point, spread evenly over the 8 ns | measure only: the cost sits in the switching after each edge, not in the quiet halves |
| S16 | the corners after each CLK ramp end 5 ns after the edge instead of 8 | 26,433 iterations (-4 %), 5,938 points (-18 %), 295 rejected; 8 time points with PSP iterates beyond 20 V (to 292 V), in the clock generator's delay-cell output and NOR stages and in the bootstrapped switches | no: few iterations saved, and the runaways that section 7 cured come back |
| S17 | upper bound of fewer fingers: in a copy of the netlist every set of parallel, equal devices of the extracted integrator, bias and clock generator merged into one device and the MOS dummies removed (917 to 769 instances, -16 %) | 26,895 iterations, 7,219 points, 229 s against 274 s (-16.5 %) | measure only: a run's time follows its instances, and iterations do not fall |
| S18 | the controller's release count as a three-bit Johnson sequence (000, 001, 011, 111, 110, held), four flip-flops in place of five: about 26 fewer instances | 27,796 iterations, 7,330 points (run beside five others, so its time does not compare); controller bench 0 failures and reset test 0 unknown outputs, planted fault caught (the checks of DVALID at the 3rd rising edge failed), flow route 0, setup slack 155.29 ns, hold slack 0.1149 ns, wake and powerup benches at tt unchanged (DVALID 1.3678 us, 3 and 4 edges) | merged and taken back: in the CI run on the merge (bd18bd1, stopped after its spec stage) the model bench did not finish in its 15 minutes at any corner. Its bench holds PD high from t = 0, which gives Icarus no posedge, so the asynchronous reset never fired: a shift register that shifts in a constant 1 leaves X after four edges, but the Johnson count maps X onto X and DVALID never rose (vvp run by hand: no bit written in 120 s). Read from the next-state function as well: its unused states 010 and 101 map onto each other, a cycle that never reaches 110 and toggles RST every edge, where the shift register recovers in four edges. The controller is back to its shift register; a Johnson count would need a next state that leaves every unused state (for example wake[2] <= wake[1] or (wake[2] and wake[0]), which takes 010, 100 and 101 to 110 within three edges) and a model bench whose PD rises at t = 0 |
| S19 | the corners after each CLK ramp 0.5 ns apart instead of 0.25 ns, to 8 ns | stopped at 301.6 ns, 6.4 ns after the first rising CLK edge, with NaN first in the first integrator's input pair (its tail node) and no wild iterate before it (debugging aid of section 7) | no: the runaway of section 7 at the first edge |
| S20 | reltol 2e-3 (ngspice's default is 1e-3) | 25,089 iterations (-9 %), 6,647 points; the whole run at ff on the circuit of the merge (with the RC clock generator of K10, before it was taken back): ones density 0.63125 against 0.625 with the deck as it is, 502.15 against 502.12 uA, 1,968 s of CPU | no: not the same density |
| S21 | gear in place of trap; trtol 20; reltol 5e-3; a 20 ns maximum step; abstol 1e-10 with vntol 1e-5 | 32,406 (+17 %); 24,815 (-10 %); 22,847 (-17 %); 26,581 (-4 %); 26,741 (-3 %) iterations, six runs side by side | no: gear is slower, the looser tolerances loosen more than S20, which already changed the density, and the others save little |

With S17 as the bound, fewer fingers in the integrator, bias and clock generator and a smaller
controller cut a convert run by about a fifth, and a shorter switching window saves few
iterations; so the 200 CPU minutes of review finding R18 are out of reach on this machine by
these levers alone (529 CPU minutes in the CI run on 9590164). R18 stays open. Four changes
made on branches of their own were then merged, each run before only at its own benches'
corners, none with the convert bench or in CI. Two stand: the OTA of S14 (r18-ota, b8c125f,
with the model bench's decks mended in 9f03501, section 11, D6) and the settle deck of S13
(r18-settle, 40d5226). Two were taken back: the clock generator's delay cells as RC stages
(r18-clk, c950157), with which the convert run at ss stopped (section 3, K10), and the
controller of S18 (r18-ctrl, f550468), with which the model bench hung.
The CI run on 20c876a, with the two that stand, took 78.0 minutes of wall time and 546 CPU
minutes (529 on 9590164), its eight convert runs 56 to 62 minutes each, while one more
ngspice run (the crossings' clkgap and powerup benches) shared the machine; the fewer
fingers did not show against the spread of this machine's speed between runs.

## 10. Controller in the stock OpenROAD flow (flow bench)

The flow configuration was run as it stands, and with a smaller core, each in OpenROAD's
flow scripts for sg13g2 (two threads as it stands, one for each smaller core), on the work
tree that was then committed as 4870c9f; the CI run on f5eb147 gave the same slacks.

| # | failure | cause | fix |
|---|---|---|---|
| F1 | At 10 % core utilisation the flow stopped in power-grid generation (PDN-0185: 52.32 um of core width for TopMetal1 straps); at 20 % alike (36.96 um) | The platform's grid puts 40 um of TopMetal1 straps at a 13.6 um offset, so the core must be about 54 um wide; the 278 um^2 of cells at 10 % give only 52 um | 5 % utilisation: a 72.9 um square core (5,309 um^2), no violations after detailed routing, worst slack over the slow and fast corners with the 5 % derate 155.30 ns setup and 0.122 ns hold (fast corner), 67 s wall |

## 11. Model and its block runs (model bench)

The block runs (`pumod/blocks.py`, decks in `benches/model/`) were first run on the
schematic through a scratch configuration at tt, ss (-40, 27 and 125 C) and ff, then through
`signoff/pumod.toml` with the drawn cells' extractions, all outside CI on the work trees that
were then committed as 1498685 and 22a240a. D5 compares the model without parameters (the
ideal loop) on one stream decimated both ways, on the work tree of fff36c9.

| # | failure | cause | fix |
|---|---|---|---|
| D1 | The step deck's output jumped to about 337 V at the first time point | The 1 GH inductors that hold the operating point of the open nodes in the AC decks act in a transient too | The step deck holds its operating point with MOS switches of the kit that open at 2 ns, as the integrator's reset does |
| D2 | The OTA's in-band noise from a static `.noise` of the closed loop read 0.8 mV rms, the flicker about 11 times what the devices give | The gate and junction current noise flows into the floating virtual ground, which a static loop integrates on Ci; the switched integrator turns it into a small charge per sample | The noise is summed device by device without the gate and junction current sources, and referred to the input by charge conservation over one cycle |
| D3 | The comparator's mismatch deck stopped with 'timestep too small' at ff | The operating point left the SR latch half-way | `.nodeset` on the latch outputs |
| D4 | With the extracted bias, the step deck stopped at its first time points (tt 125 C, 'timestep too small', node pd named) and the transfer and step decks were refused at tt -40 and 125 C on warnings of a gmin stepping that ngspice then replaced by source stepping | A PSP iterate running away on the first step of 0.05 ns (the mechanism of M2); the refusal took a failed stepping method for a failed operating point | A first step of 0.01 ns in the step deck (9 s a run); the block runs fail on 'no convergence', aborted or transient-op runs, and errors, not on a stepping method that the next one replaces |
| D5 | A sinc3 decimation by 128 (to 20 kS/s, band edge at its Nyquist frequency) read 88.1 dB where the same stream by 32 reads 83.9 dB (the ideal loop at -3 dBFS) | At 10 kHz sinc3 by 128 is down 11.8 dB, and it lowers the shaped noise where most of it lies: the figure is the filter's, not the modulator's | Decimation by 32 to 80 kS/s, in-band droop under 0.2 dB; the band is taken in the FFT |
| D6 | After S14 (section 9) the step deck stopped at tt 125 C with 'timestep too small' at 0.2 ps (node pd named). osdi-watch (limit 20 V) counted 3 time points with a wild PSP iterate: 556.7 V in XMN1 in the operating point at t = 0, then 32 and 192 V in the fixture's XMBP at 1e-20 s after the point at 0.2 ps. The first steps were rejected at tt 27, ss 125 and ff 125 C too (six steps each, down to 4e-19 s), and on the schematic of 9590164 at tt 125 C, which then ran on | The fixture held the next stage's plates (SP, SN behind the off switches XMBP, XMBN; BP, BN) through 1 GH inductors, which stay in a transient (D1): at a 0.1 ps step L/h is 1e22. Newton failed at the first steps; each retry cut the step by 8, so L/h grew, and at 1e-20 s the iterate on SP ran away. That the solve is too inaccurate to converge is the likely cause, not isolated further: with the same operating point the deck ran with the four inductors at 1 MH or less, with KLU in place of Sparse 1.3, or with a .nodeset of the whole operating point; with 1 GH the first steps from 0.002 to 0.05 ns ran or stopped in no order (0.008, 0.01 and 0.02 ns stopped) | SP, SN, BP and BN are ports of the fixture (`benches/model/int_fixture.inc`). The loop, transfer and noise decks hold them through the same 1 GH, placed right after the instance so that their results are bit for bit as before; the step deck holds them with kit switches opened at 2 ns, as its other held nodes. Now no first step is rejected at any of the six points, first steps of 0.005 to 0.05 ns all run at tt 125 C, and osdi-watch counts one wild point at each, in the operating point at t = 0 (tt 125 C: 274.6 V in XMT in a scratch copy, 123.6 V in the bias in the run). `signoff sim signoff/pumod.toml model --corner C --at temp=T -j 1`, before (after): int_slew_v_per_s, int_tau_s, int_settle_ns at tt 27 C 3.76917e7 (3.76933e7), 3.48268 (3.47914) ns, 38.6141 (38.6146); ss -40 C 2.28184e7 (2.28189e7), 5.81483 (5.81480) ns, 64.9294 (64.9295); ss 125 C 3.27346e7 (3.27328e7), 4.75106 (4.75106) ns, 45.3654 (45.3650); ff 125 C 5.65723e7 (5.65693e7), 2.47183 (2.47182) ns, 32.2354 (32.2348); tt -40 C 3.23295e7 (3.23312e7), 3.46760 (3.46759) ns, 43.8793 (43.8785); tt 125 C stopped (4.33620e7, 3.41127 ns, 33.1231). The other figures of the model bench, SNDR and ones density included, are unchanged at the five points that ran before; at tt 125 C the peak SNDR is 72.02 dB and the ones density 0.61875 |

## 12. Resolution: the OTA's noise

The model first referred the OTA's white noise to the integrator's input as two independent
samples, the virtual ground's at the end of P2 weighted 1/beta and at the end of P1 weighted
1/beta - b, divided by b = Cs/Ci: ((1/beta)^2 + (1/beta - b)^2)/b^2, 15.5 at beta = 0.617
(design review, R23). That is wrong. The charge on the virtual-ground node (Ci, its parasitic
and, in P2, the bottom plate of Cs) is conserved through both phases, so the output at the end
of each P1 steps as v[n+1] = v[n] + b (x[n] + vn2[n]) + (1 + Cp/Ci) (vn1[n+1] - vn1[n]). The
P2 sample enters the input with weight 1; the P1 sample stays at the output, first-order
shaped, out of the band. The model now refers the white part with weight 1 (65fc26f), and a
test steps both phases' charge equations with known noise and holds the in-band
input-referred density to the P2 variance (`tests/test_blocks.py`: 0.984 and 0.981 of it with
the P1 variance four times and a quarter of the P2 one; the old referral gives 15.5).

With that referral the model bench (`signoff sim signoff/pumod.toml model --corner tt,ss -j 3`
on 65fc26f) meets the resolution row: 77.10 dB at ss 125 C (at -2 dBFS) and 78.66 dB at ss
-40 C (-3 dBFS), 77.67 dB at tt. Per sample at ss 125 C kT/C is 2.00e-8 V^2 and the OTA's
white part 2.83e-8 V^2; in the 10 kHz band they give 1.56e-10 and 2.21e-10 V^2 against
8.36e-10 V^2 of the OTA's flicker, so the in-band noise is about 69 % flicker, 18 % the OTA's
white part and 13 % kT/C. The flicker is now the lever: a chopped first OTA moves the input
pair's and the folding sinks' part of it to fs/2.

Before that change the model bench gave 72.3 dB at ss 125 C and 74.0 dB at ss -40 C (CI run
on f5eb147), with the OTA's noise at 5.5e-7 V^2 per sample, about 28 times kT/C, and the
attempts below were made against that figure. They were judged with the old referral, 15.5
times too strong for the white part; their figures stand as they were measured and are not comparable with the figures above.
N1 to N4 fought a white part that the model had overstated; N5's finding, that a lower
feedback factor costs more through the referral than the longer pair saves, came from the
1/beta weights and does not hold under charge conservation.

Five attempts were run on copies of the cells, with the model bench on the schematic at ss
(-40 and 125 C, N5 at 125 C alone), one ngspice thread a run; N0 to N4 on the decks of
1498685, N5 and its own baseline on those of f5eb147. None is in the design.

| # | change | SNDR peak at -40 C / 125 C | settle at ss -40 C | supply (estimate) |
|---|---|---|---|---|
| N0 | none (the schematic as it stands) | 73.93 / 72.06 dB | 63.0 ns | 310 uA |
| N1 | a MIM across each integrator's OTA outputs, 0.5 pF; 1 pF | 76.61 / 74.81 dB; 77.20 / 75.81 dB | 95.6 ns; 129.4 ns | 310 uA |
| N2 | Cs 1.5 pF, Ci 3 pF, the OTA's tail, fold and output currents x1.5 (the plan's answer to R13) | 74.55 / 72.97 dB | 62.9 ns | about 410 uA |
| N3 | Cs 2 pF, Ci 4 pF, OTA currents x2 | 75.27 / 73.45 dB | 65.9 ns | about 510 uA |
| N4 | N3 with a 1 pF output load; N2 with 0.75 pF | 78.24 / 76.78 dB; 77.84 / 75.95 dB | 95.2 ns; 93.8 ns | about 510 uA; about 410 uA |
| N5 | the input pair 120u/0.6u in 20 fingers, four times the gate area at the same W/L (its baseline on the decks of f5eb147: 72.29 dB at 125 C) | - / 72.95 dB | 46.5 ns at 125 C | 310 uA |

More current alone buys little: the output's wiring and common-mode feedback capacitance do
not scale, so the extra gm widens the bandwidth (40, 52 and 78 MHz at 125 C) and the noise
falls only 1.2 and 1.4 times. A load alone stops at the settling bound, with the flicker and
kT/C left. Both together reach the row: N4 at x2 with 0.8 dB of margin. Building it means an
OTA with twice the devices (its wider top sources load the common-mode feedback node), twice
the capacitor arrays and a 1 pF plate in the drawn integrator, and new stab, reset, wake and
settle figures, so it is the next step and not part of this change. A longer input pair
(N5) halves the OTA's in-band noise (4.5e-10 against 8.5e-10 V^2 at ss 125 C) but its gate
capacitance lowers the feedback factor from 0.617 to 0.552, which the white part's referral
pays for: 4.6e-7 against 5.5e-7 V^2 per sample and 0.66 dB of SNDR. It helps only once the
white part is cut, as in N4. The 82 dB stretch
needs under about 1.5e-8 V^2 per sample, below kT/C of 1 pF, and a lower quantisation floor.

Two failures that the attempts met in the block runs are now mended in the decks: the
transfer deck's operating point and the step deck's first time points (D4). A third, the
transfer deck's operating point with a MIM across the outputs, failed through every method
with the plate split in units and passed with one plate; it only matters once such a load is
in the design.

## 13. Chopped first integrator

The first OTA is chopped at fs/2. An input chopper (four 4u/0.13u NMOS, XMIS1/2 on CIS and
XMIX1/2 on CIX) sits between the virtual grounds and the input pair's gates, and an output
chopper (four 10u/0.13u NMOS, XMOS1/2 on COS and XMOX1/2 on COX) between the folding nodes and
the NMOS cascodes' sources, so the pair and the folding sinks are chopped together and the
boosters sense the cascode side. The second integrator's chopper is tied straight. The clock
generator makes the four gates from a toggle flip-flop clocked in the window between P1's and
P1D's falls; inside that window both input-chopper gates are low and both output-chopper
gates high, so the input chopper breaks before it makes and the output chopper makes before
it breaks, and every edge is done before P2 rises. RST and power-down clear the flip-flop and
close the window, so the chopper is static and straight through both.

The offset bench (`benches/offset.sp`) runs the drawn first integrator with the clock
generator, the bias and a second integrator as its load, at zero input, with Y toggled every
period by a flip-flop clocked on P1 (after the gated reference phases have fallen, as the
comparator's decision is). The chopper is held through the clock generator's RST pin for
eight periods after the integrators' reset and then runs. The input-referred offset is the
output's drift over an even number of periods, divided by Cs/Ci and the periods, so the
reference steps and the chopper's alternation cancel.

| # | failure | cause | fix |
|---|---|---|---|
| H1 | The integrator's layout script stopped with "no Metal5 path to the OTA port XP" | The OTA's input ports reached only the input chopper's row, so their stubs were 0.6 um long on neighbouring tracks, too close for two Metal5 exits | Every port stub of the OTA is at least 3 um long (`layout/pumod_ota.py`) |
| H2 | The model's transfer deck found no operating point at tt -40 C once the input chopper sat between the virtual grounds and the pair; its crossed-state sweep found none at ss 27 C and -40 C | The floating virtual grounds behind the chopper's switches; the crossed sweep started 40 mV off the common mode | `.nodeset` of XP and XN at 0.25 V; the crossed sweeps start at the common mode, as the straight ones do |
| H3 | The model's chop state stayed X | The model bench holds PD high from t = 0, so RST is X for the first edges | The model toggles only while RST is known low (`rst === 1'b0`) |
| H4 | The clock generator's PD had no route to the chop logic's row | The chop logic sits at the rows' ends, away from PD's track | The chop enable is taken from RST and the cell's own pdb (nor2b) |
| H5 | With nor2 and nand2 output stages the chop edges took up to 2.1 ns at ss | The drawn integrator loads each chop line with 80 to 120 fF | Output stages with an inverter (and2_1, or2_1); the chop logic then draws 0.192 uA in sleep at ff 125 C (block bench) |
| H6 | The clkgap deck stopped with NaN at ss 125 C under the trapezoidal rule, in the quiet high half of the first period | PSP iterates beyond 100 V in the bias's long start-up stack (the mechanism of M2) | Gear integration, as in the powerup deck |
| H7 | The offset deck's first version took its stop time from a parameter | `tran` in a control block takes no parameter expression | The stop time as a number |
| H8 | With the chopper running the offset of five mismatch samples read 0.74 to 1.98 mV on the schematic (row at most 1.0 mV), against 0.49 to 2.41 mV held | What the chopper leaves is the unchopped devices' offset, and it enters with about 1.7 times its held weight: each toggle swaps the pair's gate capacitance (about 140 fF) across the fixed virtual-ground difference, which pumps charge in one direction. On the nominal schematic a 2 mV source at XM1's gate read 1.95 mV held and 0.007 mV more than nominal running; at a booster's input it read 0.19 mV held and 0.33 mV running. Y toggled every second period instead of every period moved sample 4 by under 0.2 mV | Attempts below; the boosters' NMOS mirrors are now 8u/4u |
| H9 | With the first OTA's chopper run crossed as well as straight in the stab bench, its unity crossing in P2 read 0 MHz at tt | ngspice 45's `min(a, b)` returned 0 for two equal crossings (the crossed loop is the straight one mirrored, so the two are equal to the last digit) | The lesser of two figures is written (a + b - abs(a - b))/2 in the stab deck |
| H10 | The planted fault ota_pair_width (one input device of the first OTA at a tenth of its width) no longer moves the model's ones density | The chopper takes the pair's offset to fs/2, and the model carries it so (design review, R27); what stays at DC is the unchopped devices' offset, which that fault does not touch | The entry stays in `signoff/pending` as a listed miss. The unbalanced pair also raises the OTA's noise (the model's peak SNDR falls to 55.6 dB at tt, 62.6 dB at ss -40 C and 41.2 dB at ss 125 C in trial runs on copies of 322afbc and 7bfc6b6), so the same patch has a second entry, ota_pair_width_sndr, judged on the resolution row. No fault of an unchopped device that moves the ones density out of its row was found: a booster's offset enters the input at about a tenth of its size (H8) |
| H11 | The chop lag row was first judged from the last chop edge's midpoint (at least 0.5 ns); when the measure was moved to the moment the last gate reaches its rail (d98c319), a stricter figure, its limit was lowered to 0.1 ns with the lead's | A bound eased along with a stricter measure: at ff -40 C, where the edges are fastest, the new measure's 0.1 ns allowed less margin to P2's rise than the old 0.5 ns | The lag row is at least 0.5 ns again on the stricter measure: the CI run on a5651de reads 0.654 ns least (ff -40 C), 0.811 ns at the crossings; the lead stays at least 0.1 ns, now from the first gate leaving its rail, stricter than from its midpoint |

Three attempts at the offset row were run on copies of the schematic, five mismatch samples at
tt each (`signoff sim signoff/pumod.toml offset --corner tt --schematic --samples 5`). With a
device's size changed the samples keep their random draws; `mm_ok=0` on some devices, tried
first to split the offset by device, shifts every later draw and gave no usable split.

| # | change | chop_offset, five samples | held | other rows |
|---|---|---|---|---|
| O0 | none (the chopper as first drawn) | 0.74 to 1.98 mV, two over | 0.49 to 2.41 mV | |
| O1 | the boosters' NMOS mirrors (XMA3/4, XMD3/4) 2u/1u to 8u/4u | 0.05 to 1.17 mV, two over | 0.53 to 1.65 mV | stab as before |
| O2 | O1 and the top sources XM9/XM10 50u/1u to 100u/2u | 0.03 to 0.91 mV, all met | 0.36 to 1.55 mV | stab met, but the wake bench's output common mode was 13 to 28 mV off at 2.0 us (limit 10 mV): the top sources' gates load CMC (A7) |
| O3 | O1 and the input pair at half width (30u/0.3u) | 0.05 to 1.21 mV, one over | 0.50 to 2.13 mV | |

O1 is in the design. On the drawn and extracted integrator, bias and clock generator (the
offset bench as `signoff/pumod.toml` runs it, on 322afbc, outside CI) the five samples read
0.26 to 0.91 mV running, all met, and 0.41 to 1.09 mV held; the schematic's two samples over
the row were not repeated on the extraction. That the chopper gains so little against the
held figure is H8's mechanism: the unchopped devices' offset, pumped by the swapped gate
capacitance, is about as large as the pair's and the sinks' offset that the chopper removes.
O1 also slows the boosters a little: the extracted settle bench reads 53.0 to 83.5 ns (worst
at ss -40 C, limit 120 ns) against 28.1 to 70.2 ns on d2bcb5c (the chopper with the mirrors at 2u/1u, settle bench outside CI)
and 35.7 to 68.6 ns before the chopper (CI run on 20c876a).

With the chopper the model bench (on 322afbc, outside CI, tt and ss) gives a peak SNDR of
78.66 dB at ss 125 C, 80.87 dB at ss -40 C, 79.32 dB at tt 125 C and 80.65 dB at tt -40 C,
against 77.10, 78.66, 77.16 and 78.75 dB before it (model bench on 65fc26f). The estimate of
79 to 80 dB at ss 125 C from N5's split is not reached there. The noise alone would allow
more: the sweep's -40 dBFS point (42.88 dB) extrapolates to 80.9 dB at -2 dBFS, and the -6
dBFS point (76.87 dB) lies on that line. At -2 dBFS the second integrator reaches the OTA's
swing at ss 125 C (0.82 V), so distortion sets the peak, and at -1 dBFS the figure falls to
75.0 dB. The OTA's gain at swing (A7, pending) is what limits the resolution now.

In the CI run of 2026-12-25 on a clean clone of a5651de (README, section 1) the offset row
reads 0.26 to 0.91 mV running in the five samples and 0.41 to 1.09 mV held, the figures of
the run on 322afbc; the extracted settle bench reads 53.03 to 83.55 ns (worst at ss -40 C);
the model gives 78.66 dB at ss 125 C, 80.87 dB at ss -40 C and 80.08 dB at tt; the planted
fault chop_output_phase is caught by the offset row (20.4 to 74.3 mV) and ota_pair_width_sndr
by the resolution row (41.2 dB at ss 125 C); ota_pair_width stays the listed miss. The CI run
on 002fab7, after H11, gave the same figures to the last printed digit.
