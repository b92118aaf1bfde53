# PUMOD review coverage

Each finding of the design review of the plan (the record and its fixes are in "PUMOD design
review", section 2) is listed here with the bench, figure or run that covers it in the
project, or plainly 'not yet' with the reason. Figures are schematic figures from the run
named under the table; a finding whose bench did not produce a figure says so.

## 1. Coverage

The table lists the cover of each finding.

| id | cover | figure and run | status |
|---|---|---|---|
| R1 | wake bench, common-mode errors as whole-period means at 2.0 us and 1.0 us after PD falls | COV_R1 | COVS_R1 |
| R2 | wake bench, DVALID delay from PD falling | COV_R2 | COVS_R2 |
| R3 | switch bench, worst on-resistance of the bootstrapped sampling switch over 0.3 to 0.9 V, every corner (project row switch_ron) | COV_R3 | COVS_R3 |
| R4 | stab bench, OTA gain with the outputs 0.3 V per side off the common mode (project row ota_swing_gain) | COV_R4 | COVS_R4 |
| R5 | the CMFB refresh halves are in the circuit; the wake and convert benches run them, but no figure isolates the differential charge of a refresh | none of its own | not yet: no bench isolates it |
| R6 | wake bench at ss -40 C, 1.14 V: PD release with the start-up kick, and sleep current with PD high | COV_R6 | COVS_R6 |
| R7 | wake bench's post script (pumod/wake.py) and the tests of period means (tests/test_measure.py) | tests pass in every CI run | covered by the tests |
| R8 | stab bench: 1 GH paths to the nodes that only capacitors and off switches touch, Tian probes | COV_R8 | COVS_R8 |
| R9 | stab bench: each OTA in its hold and integrate configurations, worse margin reported | COV_R9 | COVS_R9 |
| R10 | clock generator's own bench (outside the configuration) at ff 125 C: 1.20 ns and 1.25 ns gaps between the last and first edges, with 100 fF loads | scratch bench of the block, not in CI | not yet in CI: no bench of the configuration measures the gaps |
| R11 | wake bench at ff, 1.26 V, 125 C: VDDA current with PD high | COV_R11 | COVS_R11 |
| R12 | bench wall times at tt recorded in the README | README, section 5 | recorded |
| R13 | the model decides on Cs = 1.5 pF | none | not yet: the model is not built |
| R14 | settle bench: pumod_bias in the bench, Y and RST from standard-cell drivers, a second integrator as the load | COV_R14 | COVS_R14 |
| S1 | powerup bench: supplies ramped with PD high, outputs held, release count (project rows powerup_*) | COV_S1 | COVS_S1 |

COV_RUN
