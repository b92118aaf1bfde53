# PUMOD review coverage

Each finding of the design review of the plan (the record and its fixes are in "PUMOD design
review", section 2) is listed here with the bench, figure or run that covers it in the
project, or plainly 'not yet' with the reason. Figures are schematic figures from the run
named under the table; a finding whose bench did not produce a figure says so.

## 1. Coverage

The table lists the cover of each finding.

| id | cover | figure and run | status |
|---|---|---|---|
| R1 | wake bench, common-mode errors as whole-period means at 2.0 us and 1.0 us after PD falls | cm1_err_mv 0.23, 1.36, 0.15 and cm2_err_mv 0.46, 1.99, 0.77 at tt, ss, ff; at 1.0 us 5.0, 11.0, 4.1 mV (cm1) | met; the 1.0 us stretch is missed at ss |
| R2 | wake bench, DVALID delay from PD falling | dvalid_us 1.3675, 1.3677, 1.3675 at tt, ss, ff | met |
| R3 | switch bench, worst on-resistance of the bootstrapped sampling switch over 0.3 to 0.9 V, every corner (project row switch_ron) | ron_max_ohm 576, 749, 570 at tt, ss, ff | met |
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
| S1 | powerup bench: supplies ramped with PD high, outputs held, release count (project rows powerup_*) | dvalid_early, dout_early, rst_low_early 0 and dvalid_us 1.367 us at tt, ss and ff | met; a power-on reset for a tied-low PD is not built |

The figures come from the signoff runs of 2026-12-23 on clean clones of commits d7fdf47 and e556cd8 (`.ci/run`, 8 cores), which gave the same figures for every bench but powerup; the powerup figures are those of e556cd8, whose powerup deck uses gear integration.
