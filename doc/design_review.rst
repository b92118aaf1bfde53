=====================
PUMOD design review
=====================

1. Method
=========

The plan was reviewed on paper before any circuit was drawn. The reviewers had the
requirements and the plan only, and worked concrete cases through it: headroom, range,
stability and start-up at the worst corner with real loads, the logic's sequences, and the
CPU time of the longest run. A second review of the plan added one case (S1), and a review
of the first cut (its netlists, decks and runs) added R15 to R18. Every case below held for
the plan or the first cut. Each row names the test or run that covers it now, or says plainly
that none does yet. The figures of those runs are in the review coverage table of the
project's documents (``docs/review.md``).

2. Findings
===========

The table gives each case in brief, its severity, the fix and its cover.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| id  | failing case                             | severity | fix                                       | covered by                         |
+=====+==========================================+==========+===========================================+====================================+
| R1  | Output common mode still 17 to 30 mV off | high     | Cc preset in power-down, CMFB clocked     | wake bench: cm1_err_mv, cm2_err_mv |
|     | at the 2.0 us check after wake           |          | from the first edge, Cr/Cc = 3            | (whole-period means)               |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R2  | DVALID one period from the limit when    | high     | RST on the 3rd edge, DVALID on the 4th    | wake bench: dvalid_us              |
|     | the synchroniser resolves late           |          |                                           |                                    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R3  | No switch overdrive at mid-scale at ss,  | high     | Bootstrapped input switches; other        | switch bench: ron_max_ohm over     |
|     | -40 C, 1.14 V                            |          | switches sized for their real overdrive   | 0.3 to 0.9 V (project row)         |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R4  | OTA swing short of the integrators' need | medium   | Wide-swing cascode bias; gain judged with | stab bench: ota_gain_swing_db      |
|     | at 1.14 V; gain collapses before clipping|          | the outputs 0.3 V off the common mode     | (project row, open at ss 125 C)    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R5  | CMFB refresh from VREFP and VREFN on     | medium   | Each side's Cr split into a VREFP half    | wake and convert benches (whole    |
|     | opposite sides injects differential      |          | and a VREFN half                          | circuit); no figure isolates it    |
|     | charge                                   |          |                                           |                                    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R6  | Power-down clamps fight the bias         | high     | Kick in series with a PD-off device; PD   | wake bench at ss -40 C: sleep_ua,  |
|     | start-up, or the kick never fires        |          | holds the sense node at 'not running'     | bias_err_pct; start bench          |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R7  | Wake figures sampled at different clock  | medium   | Means over whole periods ending at CLK    | wake bench post script; tests of   |
|     | phases                                   |          | rising edges, first edge T/2 after PD     | period means                       |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R8  | Stability bench without a DC operating   | medium   | 1 GH paths to the floating nodes, Tian    | stab bench                         |
|     | point                                    |          | probes                                    |                                    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R9  | Hold-phase loop of OTA2 not analysed     | high     | Both phase configurations, worse margin   | stab bench: ota2_pm_deg (hold)     |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R10 | Non-overlap taken between the wrong      | medium   | Gaps from the last delayed and gated      | clock generator's own bench at ff; |
|     | edges                                    |          | edges                                     | no bench in the configuration yet  |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R11 | Sleep budget mis-added and thin          | medium   | Each block's leakage measured at ff 125 C | wake bench at ff: sleep_ua, and    |
|     |                                          |          |                                           | each block's own bench             |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R12 | CI run time over budget                  | medium   | Bench times measured and recorded         | README, bench table                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R13 | 82 dB stretch out of reach with 1 pF     | low      | The model decides on Cs = 1.5 pF          | not yet: the model is not built    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R14 | Settle bench needing ideal bias and Y    | medium   | pumod_bias in the bench, Y from a         | settle bench                       |
|     |                                          |          | standard-cell driver                      |                                    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| S1  | Supplies ramped with PD low leave the    | high     | PD must be high until both supplies are   | powerup bench (project rows); a    |
|     | controller unreset: DVALID may be high   |          | valid (port table); a power-on reset for  | power-on reset is not built        |
|     | before the integrators were reset        |          | a tied-low PD is listed as not built      |                                    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R15 | Whole-circuit transients stop with NaN   | high     | 3 fF wire load on the bootstrapped        | convert, wake and powerup benches  |
|     | at clock edges: a PSP Newton iterate     |          | switch's node P; step-control corners on  | complete at every corner and       |
|     | runs away and ngspice retries from it    |          | the decks' supply, PD and CLK sources     | sample; attempts in design notes   |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R16 | Settle margin of 13 % on the schematic   | medium   | At most 100 ns on the schematic           | not yet: 104.8 ns at ss -40 C on   |
|     | before any layout parasitic              |          |                                           | the settle bench                   |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R17 | `make test` fails on a fresh machine     | medium   | `make test` provides what it imports      | not yet: `.ci/run` installs pytest |
|     | without pytest                           |          |                                           | and NumPy, `make test` does not    |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
| R18 | CI does not fit a 2-core machine: eight  | medium   | Wall time and CPU minutes recorded, CPU   | README, section 5 (wall time and   |
|     | convert runs of 17 to 19 minutes each    |          | minutes under 200                         | CPU minutes of the CI run)         |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------+
