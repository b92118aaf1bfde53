# PUMOD review coverage

Each finding of the design review of the plan (the record and its fixes are in "PUMOD design
review", section 2) is listed here with the bench, figure or run that covers it in the
project, or plainly 'not yet' with the reason. Figures are schematic figures from the run
named under the table; a finding whose bench did not produce a figure says so.

## 1. Coverage

The table lists the cover of each finding.

| id | cover | figure and run | status |
|---|---|---|---|
| R1 | wake bench, common-mode errors as whole-period means at 2.0 us and 1.0 us after PD falls | cm1_err_mv 0.02, 1.55, 0.21 and cm2_err_mv 0.43, 2.01, 0.33 at tt, ss, ff; at 1.0 us 5.2, 11.2, 4.3 mV (cm1) | met; the 1.0 us stretch is missed at ss |
| R2 | wake bench, DVALID delay from PD falling | dvalid_us 1.3677, 1.3679, 1.3675 at tt, ss, ff | met |
| R3 | switch bench, worst on-resistance of the bootstrapped sampling switch over 0.3 to 0.9 V, every corner (project row switch_ron) | ron_max_ohm 626, 869, 600 at tt, ss, ff (749 at ss before the wire load on node P, R15) | met |
| R4 | stab bench, OTA gain with the outputs 0.3 V per side off the common mode (project row ota_swing_gain) | ota_gain_swing_db 44.9 dB at ss 125 C; 51.4 dB at tt 125 C; 56.2 to 70.8 dB elsewhere | open, listed |
| R5 | the CMFB refresh halves are in the circuit; the wake and convert benches run them, but no figure isolates the differential charge of a refresh | none of its own | not yet: no bench isolates it |
| R6 | wake bench at ss -40 C, 1.14 V: PD release with the start-up kick, and sleep current with PD high | at ss -40 C: bias_err_pct 0.0035, sleep_ua 0.0053; start bench ibias_ua 6.34 uA at ss -40 C | met |
| R7 | wake bench's post script (pumod/wake.py) and the tests of period means (tests/test_measure.py) | tests pass in every CI run | covered by the tests |
| R8 | stab bench: 1 GH paths to the nodes that only capacitors and off switches touch, Tian probes | operating points valid at every corner and temperature (gains 66.6 to 73.2 dB) | met |
| R9 | stab bench: each OTA in its hold and integrate configurations, worse margin reported | ota2_pm_deg 65.6 deg worst (ss -40 C, hold phase); cmfb2_pm_deg 63.6 deg | met |
| R10 | clock generator's own bench (outside the configuration) at ff 125 C: 1.20 ns and 1.25 ns gaps between the last and first edges, with 100 fF loads | scratch bench of the block, not in CI | not yet in CI: no bench of the configuration measures the gaps |
| R11 | wake bench at ff, 1.26 V, 125 C: VDDA current with PD high | sleep_ua 1.50 uA at ff 125 C, 1.26 V | met; the clock generator is over its own 0.3 uA budget (about 0.5 uA) |
| R12 | bench wall times at tt recorded in the README | README, section 5 | recorded |
| R13 | the model decides on Cs = 1.5 pF | none | not yet: the model is not built |
| R14 | settle bench: pumod_bias in the bench, Y and RST from standard-cell drivers, a second integrator as the load | t_settle_ns 104.8 ns worst (ss -40 C); 40.4 ns least | met on the schematic; the extracted layout is not drawn yet |
| S1 | powerup bench: supplies ramped with PD high, outputs held, release count (project rows powerup_*) | dvalid_early, dout_early, rst_low_early 0 and dvalid_us 1.3674 to 1.3677 us at tt, ss and ff | met; a power-on reset for a tied-low PD is not built |
| R15 | convert, wake and powerup benches at every corner, convert in the five mismatch samples; attempts with their counts of runaway Newton iterates in the design notes (section 7) | every convert run completed: ones density 0.625 at tt, ss and ff, 0.619 to 0.631 in the samples | met; -0.25 FS and 0 FS at tt completed outside CI (0.375 and 0.500, design notes) |
| R16 | settle bench on the schematic | t_settle_ns 104.8 ns at ss -40 C | not yet: over the 100 ns that the fix asks for |
| R17 | `make test` on a fresh machine | `.ci/run` installs pytest and NumPy before `make test` | not yet: `make test` alone does not install them |
| R18 | wall time and CPU minutes of the CI run, README section 5 | 21 minutes of wall time on 8 cores, 161 CPU minutes | met: under 200 CPU minutes |

The figures come from the signoff run of 2026-12-23 on a clean clone of commit a30538e (`.ci/run`, 8 cores, SIGNOFF OPEN).
