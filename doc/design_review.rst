=====================
PUMOD design review
=====================

1. Method
=========

The plan was reviewed on paper before any circuit was drawn. The reviewers had the
requirements and the plan only, and worked concrete cases through it: headroom, range,
stability and start-up at the worst corner with real loads, the logic's sequences, and the
CPU time of the longest run. A second review of the plan added one case (S1), and a review
of the first cut (its netlists, decks and runs) added R15 to R18, and a review of the drawn
core R19 to R22. N1 and N2 were found while the model was built. A check of the model's
noise referral against the integrator's charge equations added R23, and a review of the
plan's chopped first integrator R24 to R28. A review of the plan for the on-chip sinc3
decimator and the whole macro added R29 to R33, and a review of the chopped integrator's
landing R34 and R35. Every case below held for
the plan, the first cut or the drawn core, except where its status says otherwise.

This is the one review table of the project. For each finding it gives the case in brief,
its severity, the fix, the test or run that covers it now with its figures, and its status;
a finding that nothing covers yet says so plainly. The figures are those of the CI run named
in the README, section 1 (28473fb; the same figures to the last printed digit as on 002fab7),
unless a row names another run.

2. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 20 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by, with figures
     - status
   * - R1
     - Output common mode still 17 to 30 mV off at the 2.0 us check after wake
     - high
     - Cc preset in power-down, CMFB clocked from the first edge, Cr/Cc = 3
     - wake bench, common-mode errors as whole-period means at 2.0 us and 1.0 us after PD
       falls: cm1_err_mv 0.03623 (tt), 1.797 (ss), 0.2858 (ff); cm2_err_mv 0.2359 (tt), 1.223 (ss), 0.1021 (ff); at 1.0 us cm1 12.38 (tt), 17.25 (ss), 13.00 (ff)
     - met; the 1.0 us stretch is missed at ss and ff
   * - R2
     - DVALID one period from the limit when the synchroniser resolves late
     - high
     - RST on the 3rd edge, DVALID on the 4th
     - wake bench, DVALID delay from PD falling: dvalid_us 1.368 (tt), 1.368 (ss), 1.368 (ff)
     - met
   * - R3
     - No switch overdrive at mid-scale at ss, -40 C, 1.14 V
     - high
     - Bootstrapped input switches; other switches sized for their real overdrive
     - switch bench on the drawn, extracted switch (project row switch_ron), worst
       on-resistance over 0.3 to 0.9 V: ron_max_ohm 601.9 (tt), 814.7 (ss), 580.9 (ff)
     - met
   * - R4
     - OTA swing short of the integrators' need at 1.14 V; gain collapses before clipping
     - medium
     - Wide-swing cascode bias; gain judged with the outputs 0.3 V off the common mode
     - stab bench (project row ota_swing_gain): ota_gain_swing_db 68.89 (tt temp=-40), 50.59 (tt temp=125), 66.03 (ss temp=-40), 43.40 (ss temp=125), 70.31 (ff temp=-40), 56.26 (ff temp=125); five attempts in the design notes (A7)
     - open, listed in the pending list
   * - R5
     - CMFB refresh from VREFP and VREFN on opposite sides injects differential charge
     - medium
     - Each side's Cr split into a VREFP half and a VREFN half
     - the halves are in the circuit and the wake and convert benches run them; no figure
       isolates the differential charge of a refresh
     - not yet: no bench isolates it
   * - R6
     - Power-down clamps fight the bias start-up, or the kick never fires
     - high
     - Kick in series with a PD-off device; PD holds the sense node at 'not running'
     - wake bench at ss -40 C (release with the kick, sleep current) and start bench: bias_err_pct 0.00266 % at ss; start bench ibias_ua 6.293 to 16.01 uA
     - met
   * - R7
     - Wake figures sampled at different clock phases
     - medium
     - Means over whole clock periods ending at CLK rising edges, first edge T/2 after PD
     - the wake bench's post script and the tests of period means, which pass in every CI run
     - met
   * - R8
     - Stability bench without a DC operating point
     - medium
     - 1 GH paths to the floating nodes, Tian probes
     - stab bench: operating points valid at every corner and temperature (gains 66.80 to 72.77 dB, each OTA with its chopper switches in the loop, the first one's in both chopper states)
     - met
   * - R9
     - Hold-phase loop of OTA2 not analysed
     - high
     - Both phase configurations, worse margin
     - stab bench, each OTA in its hold and integrate configurations: ota2_pm_deg 70.44 to 77.96 deg, cmfb2_pm_deg 63.92 to 83.28 deg
     - met
   * - R10
     - Non-overlap taken between the wrong edges
     - medium
     - Gaps from the last delayed and gated edges
     - clkgap bench, the clock generator with its real loads in the whole modulator
       (project rows clk_gap and clk_dead, both temperature ends): gap_min_ns 1.378 to 2.816, dead_max_ns 3.475 to 7.047
     - met; a fourth delay stage in each non-overlap chain was needed at ff -40 C (design
       notes, K7)
   * - R11
     - Sleep budget mis-added and thin
     - medium
     - Each block's leakage measured at ff 125 C
     - wake bench at ff, 1.26 V, 125 C: sleep_ua 1.884 uA at ff 125 C, 1.26 V
     - met
   * - R12
     - CI run time over budget
     - medium
     - Bench times measured and recorded
     - README, section 5: each bench's wall time in the CI run
     - recorded
   * - R13
     - 82 dB stretch out of reach with Cs = 1 pF
     - low
     - The model decides on Cs = 1.5 pF
     - model bench (resolution and its stretch row): peak SNDR 74.03 dB at ss -40 C and 72.27 dB at ss 125 C against 76 (82 for the stretch); the OTA's sampled noise,
       not kT/C, sets the floor (ota_noise_v2 5.52e-7 against ktc_v2 2.00e-8 V^2 per sample at ss 125 C); Cs = 1.5 pF with the
       OTA's currents x1.5 gives 73.0 dB at ss 125 C on the schematic (design notes, N2)
     - decided with the old referral of the OTA's noise (R23): Cs stays 1 pF. With the
       referral by charge conservation the model gives 77.10 dB at ss 125 C and 78.66 dB at
       ss -40 C (model bench on 65fc26f), and with the chopped first integrator 78.66 dB and
       80.87 dB; the stretch is missed and printed
   * - R14
     - Settle bench needing ideal bias and Y sources
     - medium
     - pumod_bias in the bench, Y from a standard-cell driver
     - settle bench: pumod_bias, Y and RST from standard-cell drivers, a second integrator
       as the load
     - met
   * - S1
     - Supplies ramped with PD low leave the controller unreset: DVALID may be high before
       the integrators were reset
     - high
     - PD must be high until both supplies are valid (port table); a power-on reset for a
       tied-low PD is listed as not built
     - powerup bench (project rows powerup_*): dvalid_us 1.368 to 1.368 us, early flags 0
     - met; a power-on reset for a tied-low PD is not built (pending list)
   * - R15
     - Whole-circuit transients stop with NaN at clock edges: a PSP Newton iterate runs away
       and ngspice retries from it
     - high
     - Wire load on the bootstrapped switch's node P (now its drawn wiring, about 6 fF);
       step-control corners on the decks' supply, PD and CLK sources
     - convert, wake and powerup benches at every corner, convert in the five mismatch
       samples: every run completed: ones density 0.6188 to 0.6312 at tt, ss and ff, 0.6188 to 0.6312 in the samples; attempts and counts in the design notes (section 7)
     - met
   * - R16
     - Settle margin of 13 % on the schematic before any layout parasitic
     - medium
     - At most 100 ns on the schematic: sinks equal to the tail so the output slews 25 uA
       both ways (design notes, A9); the drawn integrator judged on its extraction
     - settle bench of signoff/pumod_int.toml, on the extracted integrator, bias and clock
       generator: t_settle_ns 53.03 to 83.55 ns, worst at ss -40 C, with the chopper; 59.5 ns worst on the
       schematic before the layout (ss -40 C, a run outside CI)
     - met
   * - R17
     - ``make test`` fails on a fresh machine without pytest
     - medium
     - ``make test`` provides what it imports
     - ``make test`` makes build/venv and installs or finds the pinned NumPy and pytest;
       ``.ci/run`` installs no Python package itself, and runs on a clean clone with an
       empty HOME
     - met
   * - R18
     - CI does not fit a 2-core machine: eight convert runs of 17 to 19 minutes each
     - medium
     - Wall time and CPU minutes recorded, CPU minutes under 200: fewer, wider fingers in
       the OTA and step-control corners with a 1 ns maximum step in the settle deck stand;
       chgtol 1e-13, reltol 2e-3, a 10 ns maximum step, sparser corners, an RC-stage clock
       generator and a Johnson release count were tried and taken back (design notes,
       sections 3 and 9)
     - README, section 5: 114.5 minutes of wall time on 8 cores and 547 CPU minutes in the CI
       run on 28473fb (convert runs of 43 to 50 minutes each, the same decks and figures as
       002fab7), 82.0 minutes and 385 CPU minutes on 002fab7 (convert runs of 29 to 34
       minutes), 78.0 minutes and 546 CPU minutes on 20c876a; the cause of either change in
       run time was not examined
     - open: over 200 CPU minutes, and 5.5 minutes to spare of 120 in the last run
   * - R19
     - The settle bench runs twice, on the same extraction in both configurations
     - low
     - The settle row stands only on the drawn integrator; ``signoff/pumod.toml`` drops the
       bench
     - ``signoff/pumod_int.toml``, settle at every corner and both temperature ends on the
       extracted integrator, bias and clock generator: t_settle_ns 53.03 to 83.55 ns, worst at ss -40 C; ``signoff/pumod.toml`` has no settle bench
     - met
   * - R20
     - RST and DVALID bounded only from above: DVALID on the 2nd CLK edge passed every row
     - high
     - Rows counting the CLK rising edges from PD's fall to RST's fall (exactly 3) and to
       DVALID's rise (exactly 4), in the wake and powerup benches at every corner
     - wake and powerup benches (rows wake_rst_edge, wake_dvalid_edge, powerup_rst_edge,
       powerup_dvalid_edge): RST on the 3rd and DVALID on the 4th edge at tt, ss and ff in both benches (DVALID 1.3675 to 1.3679 us); the count's code has tests with a known count, edges
       in both orders and a record where RST never falls
     - met
   * - R21
     - The model's integrators keep one gain while the OTA's falls with the swing
     - medium
     - The model's integrators take their error from the OTA's DC transfer measured at the
       corner over the outputs' range, and the bench prints their largest outputs at the peak
     - model bench: ota_gain_db 66.80 dB at the common mode at ss 125 C; at the peak amplitude
       the first integrator reaches 0.785 V and the second 0.820 V differential against the
       measured swing of 0.82 V (README, section 10)
     - met; the second integrator reaches the measured swing at ss 125 C
   * - R22
     - The crossings table describes an older circuit
     - low
     - Crossings run again on the commit that the README names
     - README, section 8: ``make crossings`` on a clean clone of 002fab7, the commit that the README names: every row holds at the four crossings but the OTA's gain at swing, 42.93 dB at ff_hot_low (listed with R4); the switch's on-resistance is 962.8 Ohm at ss_passives_bcs; settle 60.20 to 76.57 ns, the chop rows held (break 1.192 ns, make 1.102 ns least), RST and DVALID on the 3rd and 4th edges
     - met; the swing gain at ff_hot_low is listed, not mended
   * - R23
     - The model refers the OTA's white noise about 16 times too strongly: the virtual
       ground's samples at the ends of P2 and P1 taken as independent, weighted 1/beta and
       1/beta - b, and divided by b^2 (15.5 at beta 0.617)
     - high
     - Referral by charge conservation over both phases: the P2 sample enters the input with
       weight 1, the P1 sample stays at the output, first-order shaped (design notes,
       section 12)
     - ``tests/test_blocks.py``: both phases' charge equations stepped with white noise of
       known variance (Cs, Ci and a parasitic at the virtual ground), the in-band
       input-referred density held to the P2 variance within 10 % with unequal P1 and P2
       variances in both orders (0.984 and 0.981 of it), a garbled or short sweep refused;
       model bench on 65fc26f (``signoff sim``, tt and ss): 77.10 dB at ss 125 C, 78.66 dB at
       ss -40 C, 77.67 dB at tt
     - met
   * - R24
     - An output chopper at the pair's drains leaves the offset of the folding sinks
       unchopped: with the top sources and boosters about 0.9 mV sigma at the input, so that
       all five samples meet the 1 mV row with a probability of about 0.2
     - high
     - Output chopper between the folding nodes and the NMOS cascodes' sources (four 10u/0.13u
       NMOS), so the pair and the sinks are chopped together; the top sources are not chopped
       but kept at 50u/1u (their wider size loaded CMC, design notes, O2); the boosters' NMOS
       mirrors widened to 8u/4u (O1)
     - offset bench (``chop_offset`` row, five fixed-seed mismatch samples at tt, drawn and
       extracted integrator): chop_offset_mv 0.375, 0.265, 0.304, 0.908 and 0.738 mV
       running (at most 1.0 mV), 0.677, 1.094, 0.473, 0.414 and 0.781 mV held; the planted fault
       chop_output_phase (one output-chopper switch on the wrong phase) is
       caught by the row, 20.4 to 74.3 mV in the five samples
     - met
   * - R25
     - Break before make on the output chopper cuts the tail every period
     - high
     - Output chopper make before break (both gates high through the toggle window), input
       chopper break before make (both gates low)
     - clkgap bench, every corner and both temperature ends: clk_chop_make 0.832 ns least (ff -40 C),
       clk_chop_break 0.931 ns least (ff -40 C), clk_chop_faults 0; settle bench on the extraction
       53.03 to 83.55 ns (at most 120 ns)
     - met
   * - R26
     - New chop phases with delay chains overrun the sleep row
     - medium
     - No new delay chain: a toggle flip-flop clocked in the window between P1's and P1D's
       falls, gates on that window, output stages and2_1 and or2_1
     - block bench of the chop logic before it was drawn: 0.192 uA in sleep at ff 125 C
       (design notes, H5); wake bench: sleep row 1.884 uA at ff 125 C (at most 2 uA), against 1.676 uA before the chopper (CI run on 20c876a)
     - met
   * - R27
     - A model that drops all of the first OTA's flicker overstates the SNDR
     - high
     - The model drops the in-band flicker of the chopped devices only (input pair and
       folding sinks, from the device-by-device sum of ``.noise``), keeps the rest, takes an
       offset that alternates with the chopper plus the unchopped part, and the extra leak of
       the pair's gate capacitance swapped at each toggle
     - ``tests/test_blocks.py`` and ``tests/test_model.py`` (the chopped split, the leak, the
       alternating offset); model bench in the CI run: peak SNDR 78.66 dB at ss 125 C, 80.87 dB at ss -40 C and 80.08 dB at tt, against 77.10, 78.66 and 77.67 dB before the chopper (model bench on 65fc26f)
     - met
   * - R28
     - Chop edges after P2 rises fall outside the step-control window
     - high
     - Every chop edge between P1's fall and P2's rise, so P2 runs in one chopper state; no
       step-control window widened
     - clkgap bench: clk_chop_lead 0.231 ns and clk_chop_lag 0.654 ns, both least at ff -40 C (at least 0.1 ns and 0.5 ns);
       the convert runs complete at every corner and in the five mismatch samples
     - met
   * - R29
     - No switching run of the flat macro with the decimator fits CI
     - high
     - (plan) the macro's own row from a short transient with PD high; the decimator's RTL in
       the convert deck through d_cosim, or left out and said why
     - nothing yet: the decimator and the whole macro drawn are not built
     - open; pending row pumod_sinc3
   * - R30
     - The decimator's words sit two bits away from the reference's windows
     - high
     - (plan) the phase stated: flagged word m is the reference's output m on the stream
       from its first bit after DVALID; a lone one at each ratio among the cases
     - nothing yet: the decimator is not built
     - open; pending row pumod_sinc3
   * - R31
     - LVS of the whole macro against the pre-layout netlists fails
     - medium
     - (plan) the macro's schematic takes each routed block from its final netlist
     - nothing yet: the whole macro is not drawn
     - open
   * - R32
     - CI within 200 CPU minutes has no lever that reaches it
     - medium
     - each new check's CPU minutes measured before it lands; R18 stays open with its figure
     - the layout build test of R34: about 19 CPU seconds (``make test``, nine runs)
     - open, with R18
   * - R33
     - The flow cannot give the decimator's area and current budgets as written
     - medium
     - (plan) 0.02 mm^2 is a cell-area budget; the VDDD current at tt from OpenSTA with the
       routed netlist, its SPEF and a VCD of the bench
     - nothing yet: the decimator is not built
     - open; pending row pumod_sinc3
   * - R34
     - Layout builds that run at the same time delete each other's PCell module file in the
       shared temporary folder, so a planted fault's build can stop at random
     - high
     - Each KLayout run of the Makefile gets a temporary folder of its own (``mktemp -d``),
       removed after it
     - ``tests/test_layout_build.py``: six builds at once under one TMPDIR, five rounds,
       every GDS written and the shared folder left empty; it failed in each of three runs
       on a clone of ee9f60b and passed in each of nine with the change
     - met
   * - R35
     - The chopper fault takes most of CI's fault time: it reruns the offset row's five
       mismatch samples, about 13 minutes each
     - low
     - (proposed) aim the fault chop_output_phase at the stab bench
     - nothing yet: the fault still reruns the offset row's five samples
     - open
   * - N1
     - The model's peak SNDR is under the 76 dB row: the OTA's white noise, sampled over the
       closed loop's bandwidth and referred with the coefficient of 1/2, is about 28 times
       kT/C per sample
     - high
     - None in the design yet: five attempts (design notes, section 12); an OTA with twice
       the current, Cs = 2 pF, Ci = 4 pF and a 1 pF output load give 76.8 dB at ss 125 C on
       the schematic, for about 510 uA
     - model bench (resolution row), with the old referral: 72.27 dB at ss 125 C and 74.03 dB at ss -40 C; ota_noise_v2 5.52e-7 and 2.99e-7 V^2 against ktc_v2 2.00e-8 and 1.17e-8 V^2 per sample
     - closed by R23: the case came from a referral 15.5 times too strong; the row is met
   * - N2
     - A sinc3 decimation by 128 overstates the SNDR by 4.2 dB (88.1 against 83.9 dB on the
       ideal loop at -3 dBFS): its 11.8 dB of droop at 10 kHz lowers the shaped noise
     - medium
     - Decimation by 32 to 80 kS/s; the 10 kHz band taken in the FFT
     - ``pumod/spectrum.py`` and its tests with known answers (a synthetic tone of known SNR,
       a halved amplitude, sinc3 of a known stream, a garbled or short stream); design notes, D5
     - met
