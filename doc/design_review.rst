Design review
=============

The plan of the CLQC amplifier and its bias generator was reviewed before any design work, and a
second set of cases was raised against the plan and the specification later. The findings and
their fixes are described in "Design review of the architecture" and in "HULQ architecture". This
table keeps each finding with the case that fails, the fix taken and what covers it. Where the
covering test belongs to a later step, the row names the pending row that stands for it until
then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Slew bench, 1 nF, falling edge, any corner. An inverting second stage turned both output
       devices off on a falling output, so the sink current stayed at the NMOS quiescent current
       (about 0.01 V/us), and the Cm2 loop was positive feedback.
     - high
     - The second stage is non-inverting (NMOS common source into a PMOS mirror, v3 loaded by a
       sink), and the NMOS output device shares its gate with the second-stage NMOS.
     - The low-frequency sign of each stage in ngspice (test_stage_signs in tests/test_clqc.py),
       the slew bench, which prints rise and fall apart, with a falling edge at 1 nF that must
       be more than five times faster than the whole quiescent current allows
       (test_falling_slew_is_not_quiescent_limited), and the slew_1n row on the schematic
       (step 2). Pending: clqc:spec:slew_1n until it is met after extraction.
   * - R2
     - Loop bench, 1 nF, ss, 125 C, 3.0 V, bias 15 % low. With Cm2 = 2 pF and 10 uA in the
       output stage the crossing was 0.15 to 0.35 MHz, since at 1 nF it follows
       sqrt(gm1 GmL / (Cm2 CL)) rather than gm1/Cm1.
     - high
     - Cm2 near 0.5 pF, about 15 uA in the output stage, 30 uA nominal in all. The sizing model
       carries the full loop gain.
     - The model's GBW at 1 nF against the loop bench at tt, ss and ff (test_agreement in
       tests/test_agreement.py, worst +2.9 %) and the gbw_1n row. Pending: clqc:spec:gbw_1n
       until it is met after extraction.
   * - R3
     - 10 pF, gm1 = 24 uS, Gma2 = 15 uS. The first crossing showed 135 degrees while the loop
       gain rose to +14.7 dB near 10 MHz and crossed again, and the closed loop was unstable.
     - high
     - pm_deg is the worst margin over every crossing, the loop bench also prints the gain margin
       and the peak above the first crossing, and a 10 pF closed-loop step must settle.
     - The loop bench's margin measure on planted loops that cross 0 dB three times, with the
       worst margin at the last crossing and at the first
       (test_worst_phase_margin_over_crossings in tests/test_loop.py), on a loop whose phase has
       turned a whole turn at a later crossing (test_margin_after_a_whole_turn), and its gain
       margin and peak over several crossings in both orders
       (test_worst_gain_margin_over_axis_crossings, test_peak_is_the_highest_maximum). The
       closed-loop step is covered as S1. The gma2_damping fault (step 8) is not built.
       Pending: hulq:fault:gma2_damping.
   * - R4
     - DC bench, tt, 27 C. The 1 uA damping current landed on v2 with no return and offset the
       pair by Idamp/gm1, 21 to 37 mV.
     - high
     - The damping branch has a matched DC return. The nominal systematic offset must stay under
       1 mV.
     - The nominal offset at tt, 27 C, 3.3 V under 1 mV (test_nominal_offset in
       tests/test_clqc.py) and the offset row on the schematic (step 2). Pending:
       clqc:spec:offset until it is met after extraction.
   * - R5
     - Agreement test at ss and ff. The input device's gate-source voltage moves from 0.68 V to
       0.94 V across corners, so a lookup at the typical voltage missed the current by 3x or more.
     - medium
     - The tool solves the bias at each corner by inverting that corner's table, then reads the
       small-signal values.
     - test_solved_gate_voltages in tests/test_bias.py holds the solved gate-source voltages of
       an input device, mc2 and mnl within 10 mV of ngspice's operating point of cells/clqc.spice
       at tt, ss and ff (27 C, 3.3 V). Over the 135 conditions of runs/clqc_bias the largest
       difference is 0.84 mV. The prediction from the solved values agrees with the loop bench
       at the three conditions (test_agreement).
   * - R6
     - Loop bench, 10 pF, ff, -40 C, 3.6 V, bias 15 % high. With Gma1 = gm1 the zero sat at the
       crossing, the gain flattened near 0.6 and crossed again at 36 MHz with -67 degrees.
     - medium
     - Gma1 is held near three times gm1, and the current-buffer node capacitances are in the
       model.
     - pm_10p at ff, cold, bias high in the sizing loop (step 5) and the agreement test at 10 pF
       (test_agreement, with the margin at each crossing). Pending: hulq:sizing:optuna,
       clqc:spec:pm_10p.
   * - R7
     - iref_spread at -40 C with wcs rppd and at 125 C with bcs rppd. A plain constant-gm core
       moves by -29 % and +44 %.
     - medium
     - A temperature-compensating branch, the analytic spread reported by the tool, and the
       amplifier's Iq, GBW and slew rows run at the generator's computed extremes outside CI.
     - A test of the analytic spread against simulation (step 10) and the crossings run
       (step 12). Pending: hulq:bias:cgm_bias, hulq:bias:stretch_rows, hulq:study:crossings.
   * - R8
     - The gma2_damping fault built with the main make, which re-sizes the patched design and
       picks a trial that survives without damping.
     - medium
     - The fault's build regenerates only the netlist and layout from the committed
       designs/clqc.json.
     - The fault entry's build command and a test that it does not call the sizer (step 8).
       Pending: hulq:fault:gma2_damping.
   * - R9
     - Startup bench with 1 ms and 10 ms ramps. The core settles before VDD reaches 90 %, and a
       trigger-to-target measure printed about -2000 us.
     - medium
     - Measure to the last exit from the 5 % band after the 90 % point, and print 0 when already
       settled.
     - A planted core that never starts and must give a failing figure (step 10). Pending:
       hulq:bias:stretch_rows.
   * - R10
     - The first order of work put a hand-sized amplifier, an input-stage layout and CI into
       one step, and one step needed a bench built in the next.
     - medium
     - The order of work has twelve steps of about three hours each. The original step 3 was
       later split in two.
     - The project's issues, one step each. No test applies.
   * - not taken
     - The locked pending list was thought unable to carry the item ROW/schematic before a
       layout exists.
     - none
     - No change. The lock check accepts NAME:spec:ROW/schematic under a locked NAME:spec:ROW.
     - ``signoff lock`` in every sign-off run, once the schematic rows exist (step 2).
   * - S1
     - No damping current at 10 pF (Gma2 = 0), Cm1 = 10 pF, gm1 = 45 uS, Gma1 = 135 uS,
       Gm2 = 33 uS, GmL = Gmf = 290 uS, 0.15 pF at v2 and v3. The loop gain crosses once near
       760 kHz with 109 degrees, yet the buffer diverges, because the inner Cm1 loop has a
       right-half-plane pole pair. It holds in a nodal model of the plan (report "Second review, case
       1: a single crossing with an unstable closed loop").
       The same model needs Gma2 of about 24 uS or more to settle.
     - high
     - The loop bench also runs a 10 mV closed-loop step at the same load, corner and bias, and
       prints pm_deg = -180 and gain_margin_db = -100 beside settled = 0 unless the step
       settles. The rule is given under C1 and D3.
     - The loop bench on the same nodal model with the output clamped to the rails
       (test_review_case_s1 in tests/test_loop.py): with Gma2 = 0 the model has a
       right-half-plane pair in numpy and the bench prints settled = 0 and failing margins, and
       with Gma2 = 30 uS it prints settled = 1 and the margin worked out in numpy. The
       sizing model reports the right-half-plane pair with Gma2 = 0 and none with 30 uS
       (test_review_case_s1 in tests/test_model.py). The gma2_damping fault (step 8) is not
       built. Pending: hulq:fault:gma2_damping.

Review of the S1 change and of the work orders
----------------------------------------------

The findings below were raised against the changed plan ("Design review of the architecture",
sections "Review of the S1 change" and "Review of the work orders for steps 2 to 4"). The
closed-loop checks of the loop bench answer C1 to C4, D2 and D3. The test cells are ideal
elements in tests/cases, and each figure the tests hold is worked out in numpy or in closed form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - A stable follower, 10 mV step. After settling the deviation is a constant 0.06 to
       0.8 uV with jitter under 1 nV, and the last part of the window read a few pV larger than
       the part before, so a growth rule with no floor failed a stable loop.
     - high
     - Growth counts only above 0.1 % of the step, and the deviation is taken from the output's
       own level before the step plus the step.
     - A constant residual of 0.5 uV from a DC gain of 19999 (test_constant_residual_settles)
       and an input offset of twice the step (test_offset_does_not_enter) both print
       settled = 1.
   * - C2
     - Nodal model at ff values, 10 pF, Gma2 = 42 uS. A closed-loop pair near 39.6 MHz damped at
       0.002 peaks by 21 dB, while the probe shows one crossing at 89 deg and the step settles.
     - high
     - The loop bench prints cl_peak_db, the largest closed-loop gain above five times the first
       crossing, swept at 2000 points a decade so that a pair damped at 0.002 is read within
       0.4 dB. The project row cl_peak holds it at 0 dB or less. The model reports a
       closed-loop pair under its damping floor as underdamped, with the floor at 0.1 since E2.
     - test_closed_loop_peak in tests/test_loop.py: a pair damped at 0.01 reads +8.0 dB and
       one damped at 0.7 reads -6.0 dB, each within 0.2 dB of ring_gain / (2 damping), and a
       case where the one-pole tail at five times the crossing is the highest pins the band's
       lower edge. The row is measured at 270 conditions. The model's closed-loop pairs
       (test_closed_loop_pair_against_a_fit and test_damping_floor in tests/test_model.py). The
       sizing's bound belongs to step 5. Pending: hulq:sizing:optuna.
   * - C3
     - With pm_100p and both gain-margin rows stretch rows, an unsettled step at 100 pF gated
       nothing, although the whole load range is binding.
     - medium
     - settled is its own figure, held at 1 by a project row at 10 pF, 100 pF and 1 nF at
       every corner, and pm_deg still prints a failing value where the step has not settled.
     - The settled row in signoff/clqc.toml, and test_slow_tail, where an unsettled step
       prints failing pm_deg and gain_margin_db beside settled = 0.
   * - C4
     - Step 6 still named the 10 pF transient that the loop bench carries, so the S1 work could
       be put off.
     - low
     - The loop bench carries the step from step 2 on, and step 6 is the psrr and noise benches
       alone.
     - test_review_case_s1.
   * - D1
     - The built pair at 2 uA gives gm1 = 46 uS, and an sg13_hv_nmos cascode at 2 uA reaches
       at most 76 uS, so Gma1 near three times gm1 cost cascode current.
     - high
     - Gma1 is held at two to three times gm1 by a longer pair and more cascode current. The
       first cut has a ratio of 2.11.
     - The loop rows at 10 pF at every corner and the agreement at 10 pF (test_agreement).
   * - D2
     - settled and cl_peak run only at each corner's own temperature and supply with the
       nominal bias, while C2 was found with the bias high.
     - high
     - Both rows take the phase-margin rows' grid of temperature, supply and bias tolerance, at
       10 pF, 100 pF and 1 nF.
     - The rows settled and cl_peak in signoff/clqc.toml, read by ``signoff validate`` and run
       at all 270 conditions by every sign-off run.
   * - D3
     - Ringing that grows from 0.2 % to 0.5 % of the step over the window grows 1.26 times a
       quarter, under a factor of 1.5, so a slowly diverging loop printed settled = 1.
     - medium
     - The last quarter is held against the quarter before, and growth of more than 1.2 times
       above the 0.1 % floor counts.
     - test_ringing in tests/test_loop.py, a pair outside the probed loop whose envelope is
       worked out by hand: growth of 1.3 and 1.25 a quarter ending at 0.5 % prints settled = 0,
       1.15 prints 1, decay prints 1, and growth of 1.3 ending at 0.11 % and 0.09 % prints 0 and
       1. A one-pole tail ending at 1.05 % and 0.95 % of the step prints 0 and 1
       (test_slow_tail). A loop that grows by less than 1.2 times a quarter and ends under 1 %
       passes by this rule.
   * - D4
     - A 125 C table swept at 27 C passes a weak-inversion check of gm/ID when n is taken from
       the same table.
     - medium
     - n from the 27 C table, UT at 125 C, and a second simulation at 125 C.
     - test_weak_inversion_gm_id_follows_the_temperature in tests/test_gmid.py, for both device
       types, with the 27 C table put in place of the 125 C one as a case that must fail (about
       33 % off), and test_current_and_gm_match_a_second_simulation at 27 C and at 125 C, each
       with the temperature set in its own deck.
   * - D5
     - In the nodal model at 10 pF, a 0.3 dB difference of an inner peak moved the worst
       margin from 58.6 deg to 108.5 deg.
     - medium
     - The agreement test also compares peak_db and the margin at each crossing matched by
       frequency.
     - test_agreement compares peak_db within 1 dB and pairs the crossings by frequency, and
       test_changed_crossings_are_named and test_margin_at_each_crossing in
       tests/test_agreement.py show both kinds of miss named.

Review of the cascode bias and the margin measure
-------------------------------------------------

The cascode bias of the first stage was changed from a long diode to a diode above the rppd
resistor rb while the loop rows were brought in (runs/clqc_loop), and the loop bench's phase
margin was given its rule for crossings past a whole turn. A review that saw only the
specification and the change worked the cases below in ngspice. The first three findings are
against the netlist with NMOS unit 2 um by 8 um and rb 540 um long, before the fix of B1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - ff, 125 C, 3.6 V, bias 15 % high, 1 nF, with the rppd at its wcs value instead of the
       bcs value that the specification pairs with ff. f2 follows the absolute resistance, which
       does not track the devices, so mc2 was 20 mV inside triode and pm_deg fell to 50.0 deg,
       and below 40 deg for a resistance 4 % above wcs. At the low end, md was 14 mV inside
       triode at ff, 125 C, 3.0 V with the bias low, and ms2 and md were 2 and 22 mV inside at
       ss with the bcs resistor.
     - medium
     - The NMOS unit was widened to 4 um by 8 um, which lowers the saturation voltage of every
       sink, and rb was shortened to 500 um to centre f2 in the wider window. With every resistor
       corner against every device corner the least margins of mc2 and md are now 4 mV, and the
       1 nF margin at least 54.4 deg. The window stays narrow at 125 C.
     - The headroom table of runs/clqc_loop: every device corner against the bcs, typ and wcs
       resistor at -40, 27 and 125 C and both supply and bias extremes, with the saturation
       margins of mc2, ms2 and md and the 1 nF phase margin. It is a study, not a gate, since
       the specification pairs each device corner with one resistor corner.
   * - B2
     - The margin measure taken into -180 to 180 deg. A loop with a pole at 1 kHz and four at
       50 kHz crosses once near -370 deg, has a right-half-plane closed-loop pair and read
       +170.5 deg. The band-pass test loop, which is stable, read -109 deg at a crossing 109 deg
       from -1.
     - medium
     - The margin is 180 deg plus the phase unwrapped from DC, taken a turn lower only above
       180 deg, so every crossing outside -360 to 0 deg reads negative. Stable loops with such
       crossings fail, which is the safe side. Stability itself is left to the closed-loop step
       of the next part, not to a count of encirclements.
     - test_crossing_past_a_whole_turn_fails and test_margin_after_a_whole_turn in
       tests/test_loop.py.
   * - B3
     - Supply rejection at 1 kHz, 3.6 V. rb raises the impedance at vcn, so ripple in the
       current of mb3 reaches the cascode gates with more gain, and psrr fell by 1.4 to 4.2 dB
       (52.2 dB at ff, 125 C). The old bias already missed 60 dB at 125 C.
     - low
     - None in the design. benches/psrr.sp measures psrr_1k on the sized design at 56.16 dB
       at worst (ff, 125 C, 3.6 V), under 60 dB at 6 of 30 conditions, all at 3.6 V
       (runs/clqc_psrr). The loss is impact ionization in mc1 and mg2, not vcn: holding vcn
       still moves it by 0.02 dB there, and cascoding mb3 gives 56.07 dB. A second nmos cascode
       over mc1 and mg2 gives 66.73 dB for 68 um2 of gate area and no current and keeps the
       loop rows; it waits for the sizing to know it ("CLQC amplifier", section "Supply
       rejection").
     - benches/psrr.sp through the stretch row psrr_1k; test_psrr_of_a_fixed_supply_gain and
       test_psrr_frequencies in tests/test_benches.py. Pending: hulq:miss:psrr_1k.
   * - B4
     - The run report quoted a least mc2 margin of 61 mV at fs, 125 C, 3.6 V, taken before mn2
       and mnl were widened. The headroom table of the same run gave 37 mV.
     - low
     - The report quotes the run's own headroom.txt.
     - No test applies.
   * - B5
     - Input-referred noise at 1 kHz with 10 pF, both before and after the change: 198 nV/rtHz
       at tt, 27 C, 3.3 V and 252 nV/rtHz at ss, 125 C, 3.0 V, against the 100 nV/rtHz of
       noise_1k.
     - low
     - None in the design. benches/noise.sp measures noise_1k on the sized design at 223.7
       nV/rtHz at tt, 27 C and 283.0 nV/rtHz at worst (ss, 125 C), missed at all ten
       conditions (runs/clqc_noise). Flicker is 95 % of the power; the damping mirror mpg and
       mpg2 gives 70 %, the sinks, the first-stage mirror and the pair 7 to 11 % each. Meeting
       the row by gate area takes about 6200 um2 more and moves the mirror poles next to the
       10 pF crossing, where the closed loop peaks at +12.1 dB ("CLQC amplifier", section
       "Noise").
     - benches/noise.sp through the stretch row noise_1k; test_noise_of_a_series_resistor and
       test_noise_frequencies in tests/test_benches.py. Pending: hulq:miss:noise_1k.
   * - checked
     - Supply ramps of 0.1 us to 1 ms from 0 V at eight corner and load cases, and a late bias
       pin. Mismatch of 20 and 10 samples at ff and fs, 125 C, 3.6 V, 1 nF. The thermal noise of
       rb at four corners.
     - none
     - No fault. The bias chain has no self-biased loop and found no second operating point.
       Under mismatch pm_deg stayed between 55.0 and 68.1 deg. rb adds under 1 nV/rtHz at 1 kHz.
     - No test applies. The reviewer's decks were not kept.

Review of the small-signal model
--------------------------------

The paper's model put the phase margin 13 to 17 deg above ngspice's, so the sizing model was
extended beyond the plan's nodes with the fold of the first stage, its mirror and the common
gate of the cascodes (vcn). A review that saw only the requirements of the model and this change
worked the cases below with short ngspice runs and a linearization of every device from the
bias solve. The findings were taken before the fixes, on the model with eight nodes, and the
figures after the fixes are from runs/clqc_model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The first cut with md and mr at 6 um, one finger (0.75 uA of damping current), tt, 27 C,
       3.3 V, 10 pF. The model read one crossing at 101.9 deg, no right-half-plane pole, its
       least damped pair at 0.37 and cl_peak -10.7 dB, while ngspice printed settled = 0,
       peak_db +6.06 dB and cl_peak +8.60 dB. The model took the second-stage mirror (node a)
       and the damping mirror (node dgc) as ideal gains, and put the first cut's 30 MHz pair at
       0.56 against about 0.15.
     - high
     - Nodes a and dgc with their diodes, ratios and capacitances. The diode mb4 and rb were
       made a node of their own as well, and the drain transcapacitance (cdg less cgd) was
       added to the gm/ID tables and to ten devices of the model. The model now finds a
       right-half-plane pair in that variant and puts the first cut's pair at 0.146 near 29 MHz.
     - test_low_damping_is_rejected (the variant from tests/cases is rejected, and ngspice's
       closed loop peaks above 0 dB) and test_least_damped_pair_of_the_first_cut (25 to 40 MHz,
       0.10 to 0.20).
   * - F2
     - The agreement test ran only on the first cut, whose 10 pF margin is near 100 deg, and
       did not compare the closed-loop peak by which the sizing rejects a trial. With Cm2 at
       18 um, or with 1 uA of damping current, peak_db missed its bar.
     - medium
     - The closed-loop peak is compared within 1 dB at every point of the table
       (test_closed_loop_peak), and four variants of the first cut are run (runs/clqc_model,
       variants.txt). With the fixes of F1 the closed-loop peak of every variant agrees within
       0.8 dB, and peak_db still misses by 1.4 and 1.6 dB for the two variants whose largest
       peak is the one near 30 MHz.
     - test_closed_loop_peak, and test_variant_agreement as an expected failure. Pending:
       hulq:miss:model_high_pair.
   * - F3
     - With 4 uA of damping current (md and mr at 32 um, eight fingers), tt, 27 C, 3.3 V, the
       bias solve did not settle in 400 passes, because mpg2 left saturation and dgo swung
       between two values, while ngspice's operating point was found at once.
     - medium
     - dgo takes half of each step. The variant settles in 26 passes.
     - test_large_damping_current_settles, with dgo and v2 within 10 mV of ngspice's operating
       point at tt, ss and ff.
   * - F4
     - Cpm counted the gate-drain capacitance of the diode mp1a, whose gate and drain are one
       node, and Cpc left out the drain junction of mb4. Each is under 1 % of its node.
     - low
     - Both corrected.
     - No test applies.
   * - F5
     - At 100 pF, ff, -40 C, 3.6 V, bias 15 % high, the model read cl_peak 1.0 to 1.4 dB above
       ngspice's.
     - low
     - Checked again after F1. Over 120 points the model reads the closed-loop peak at most
       1.3 dB above ngspice's at 100 pF and 1.2 dB at 10 pF, on the safe side.
     - runs/clqc_model, spread.txt. The sizing corrects a model error in its rounds.
   * - checked
     - The stamps and signs of every node against the model built of ideal elements in the
       loop bench. The roots of the expanded polynomials against the generalized eigenvalues of
       the nodal matrices, which the model now uses. The first cut at 270 conditions, with
       errors of at most 3.2 % in GBW, 2.8 deg in phase margin and 0.66 dB in peak_db. The S1
       case with no damping branch at nine conditions. The grid density for a pair damped at
       0.04. The cap_cmim table's interpolation.
     - none
     - No fault.
     - test_ideal_elements and test_review_case_s1. The reviewer's scripts were not kept.

Review of the sizing step
-------------------------

The sizing step (hulq/size.py, hulq/mismatch.py and the settings it reads) was reviewed by a
reviewer who saw only the requirements of the step and the change, before the committed sizing
run. The reviewer read the code and ran the model and the bias solve on the first cut, and ran
no ngspice. Findings G1, G3, G6, G7 and G8 were fixed before the committed run, G2 and G5 in
part, and G4 stands as a listed miss.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - ngspice checked each row only at the condition and load where the model left the least
       room. The cl_peak row's worst lies at 100 pF, where the model reads the peak about
       1.3 dB high, while at 10 pF it reads the loop-gain peak near 30 MHz 1.4 to 1.6 dB low
       (hulq:miss:model_high_pair), so no 10 pF condition was ever simulated.
     - high
     - The loop bench runs at the worst condition of every load of each row.
     - test_every_load_of_a_row_is_checked_in_ngspice
   * - G2
     - A correction applies only at its own condition, so a model error at ss, 125 C, 3.0 V can
       come back at 3.3 V. A candidate that ngspice passed in an early round was written
       without being scored again under the later corrections.
     - medium
     - The written candidate must meet every target under the last corrections. Corrections
       stay at their own condition, as the plan sets. A correction spread over the corner was
       tried, and it failed every later trial, because a GBW shortfall in MHz found at -40 C
       was applied at 125 C, where GBW is half as large.
     - test_a_shortfall_in_ngspice_raises_that_conditions_target
   * - G3
     - The wiring allowance was in the model only, so ngspice checked a design without it and
       the corrections left out the wiring's own effect (0.9 dB of the 100 pF peak at ff, -40 C,
       3.6 V).
     - medium
     - The netlists that ngspice checks carry the allowance as capacitors to vss at the six
       nodes. These netlists are the sizer's own and are never signed off.
     - test_the_checked_netlist_carries_the_wiring
   * - G4
     - The sizing margin of 0 V from the edge of saturation, against the bias report's 50 mV.
       The bias solve agrees with ngspice within 10 mV, and md, mpg and mpg2 set the damping
       of the near-axis pair.
     - medium
     - None in this step. The sized design keeps 0.1 mV at ff with the wcs passives, 125 C
       (runs/clqc_size, report.txt), because the cascode bias is a drop across rb that moves
       with the passive corner. A cascode bias that tracks the sinks belongs to the bias
       generator's step. A scan of rb and the cascode and output lengths was tried and not
       kept.
     - Pending: hulq:miss:saturation_margin.
   * - G5
     - The sampled rows use ratios measured on the first cut, and the final candidate runs the
       40 seeds at one condition of each row. A sampled miss ends the run without trying the
       next candidate.
     - medium
     - The final candidate's 40 seeds are run at the model's worst condition of each sampled
       row, and sign-off measures every condition. Where the samples miss, the next candidate
       that ngspice passed is tried, and no more than two are, to keep the ngspice runs near
       the count of the plan. The ratios stay those of the first cut.
     - The sign-off rows offset and iq_mismatch.
   * - G6
     - A garbled Pelgrom coefficient passed the settings and killed the model workers, and a
       failed ngspice check or sample ended in a traceback. A run that found no trial named
       no row.
     - medium
     - The settings read the coefficients before any worker starts, every error of the
       sizer's modules ends in a named failure, and each round without a candidate names the
       rows and conditions that the closest trial misses.
     - test_a_bad_setting_is_refused_before_any_worker_starts
   * - G7
     - The plan's check of the chosen design with Gma2 and the current-buffer capacitances moved
       by 20 % either way is not built. A wiring node left out of [size.wiring] got 0 fF, and
       unknown keys of [size.targets] and [size.sample_ratio] were ignored.
     - medium
     - Every wiring node must be given, unknown keys are refused, and the worst-case figure of
       merit is computed as a [[goal]]. A trial that meets every target is scored again with
       Gma2 and the capacitances at f2 and b at 0.8 and 1.2 times, and meets a target only
       where all four spreads meet it too. The design sized before this fix missed the damping
       floor and the closed-loop peak target in three of the four spreads, so the sizing was
       run again.
     - test_a_bad_setting_is_refused_before_any_worker_starts,
       test_a_spread_that_misses_takes_the_trial_out and
       test_the_spreads_move_gma2_and_both_buffer_nodes_both_ways.
   * - G8
     - ``make`` sized from the committed design, so it followed another search than the
       recorded run.
     - low
     - ``make size`` starts from runs/clqc_size/first_cut.json, as the recorded run does.
     - test_the_fault_build_never_sizes reads the make rules.

Review of the layout plan
-------------------------

The layout plan ("HULQ architecture", section "Layout flow") was reviewed against the sized
design with short runs in ngspice, Magic and signoff on a scratch copy ("Design review of the
architecture", section "Review of the layout plan"). L4 and L5 are answered by the row generator,
``python -m hulq layout designs/clqc.json`` (package hulq/layout), and the figures of the sized
design's rows below come from its run. L1 to L3 wait for later steps.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - Offset row, tt, 125 C, 3.6 V, the sign-off's 40 seeds. The sized schematic reads
       -6.36 mV, and -8.02 mV, past the 8 mV limit, once one null sg13_hv_nmos is added before
       xmd, because every instance takes its own random numbers in netlist order. Extraction
       writes every finger as an instance, so the first extracted run is a new draw, and so is
       every later layout edit. Split into fingers, the same design moved iq_mismatch from
       38.69 to 36.33 uA.
     - high
     - The sizing holds the population figure under the limit less twice the spread of the
       40-sample figure (about 0.37 sigma), and the 40-seed run stays on the final candidate. A
       sampled row that misses after extraction is answered in the device sizes, not in the
       wiring allowances, and the sampled rows are scored with the draw moved outside CI. This
       belongs to the sizing step after layout (step 8) and is not built.
     - Step 8's sizing test and its re-draw run, with the null-device case kept as a test of
       the draw's sensitivity. None of them is built. Pending: clqc:spec:offset and
       clqc:spec:iq_mismatch, which stand until both rows are met after extraction.
   * - L2
     - Sign-off on the extracted netlist, which holds 156 PSP instances against the
       schematic's 31. At tt on one thread the loop bench takes 12.5 s against 3.0 s, dc 1.16 s
       against 0.36 s and slew at 1 nF 5.18 s against 1.72 s. The run mix grows from about
       1700 to about 6200 core-seconds, about 52 minutes on two cores before the table sweep,
       pytest and the fault's rebuild, so CI passes its 60 minutes once the top cell is laid
       out.
     - high
     - The loop bench is thinned before the top cell lands, where its time goes: the two
       1400-point sweeps from 10 uHz, of which only the DC gain is read below 1 kHz, and the
       closed-loop sweep of 2000 points a decade. Its figures are held against the dense bench,
       and CI is timed on two cores with the extracted top cell. The deck now scans its vectors
       whole, sweeps the closed loop at 500 points a decade with a parabola at each peak, and
       solves with KLU, as do dc, slew and psrr. The sweeps below 1 kHz keep their density,
       because a run of their own would solve the operating point again.
     - tests/test_loop_sparse.py against the dense deck at five conditions, and the two-core
       CI time in runs/ci_timing.
   * - L3
     - Slew at 1 nF, ff, -40 C, 3.6 V, bias 15 % high. The plan sized the output and supply
       routes for 1.5 mA, the mean of the two edges, while the rising edge averages 2.3 mA and
       peaks at 2.9 mA through vdd, mpl and out, and the falling edge peaks at 1.15 mA in vss.
       At 1 mA/um on Metal1 and 0.4 mA a via, 1.5 mA gives 1.5 um and 4 vias a level where the
       edge needs about 3 um and 8.
     - medium
     - vdd, out and the mpl straps are sized for 3 mA and vss for 1.2 mA, with the current
       densities of the kit's technology LEF. The rows widen the buses and finger stubs of mpl
       and mnl, and the top cell's straps and out track carry the rest.
     - The route check of hulq/layout/current.py with its cases in tests/test_current.py, and
       the top cell's routes in tests/test_top.py.
   * - L4
     - The seven ibias-gated NMOS devices in one 8 um row are 32 gates and two dummies, about
       288 um by 12 um. Beside clqc_cm (89.2 by 94.0 um) the block takes at least 30500 um2
       before any route, and v2, b and f2 run the length of the row. On the schematic, cl_peak
       at sf, 125 C, 3.0 V, bias 15 % high, 100 pF reaches 0 dB with about 73 fF on v2.
     - medium
     - No row is longer than Cm1's side, and a longer group is folded into two lines, with md
       and mr nearest the output devices. In the sized design mb0, mb1, ms1, ms2, md and mr
       (4 um fingers) fold into clqc_n8x4_1 (86.2 by 19.9 um), clqc_n8x4_2 (77.7 by 21.9 um)
       and clqc_n8x4_3 (49.9 by 19.9 um), each of two lines, with md and mr in the last. mn3
       has one 6 um finger and a row of its own.
     - The row generator, where a row is folded at the limit of Cm1's side (89.2 um) and one
       just inside it is not (test_fold_at_the_limit in tests/test_layout.py). The area and
       the extracted node capacitances of the whole amplifier are in "CLQC amplifier", section
       "Top cell", and both miss (findings T1 and T3 below).
   * - L5
     - In the sized design mp1a and mp1b, mpg and mpg2, and mp2a and mp2b have one finger
       each, which no order centres, and ms1 and ms2 (11 each) and md and mr (3 each) would
       need position sums of 126.5 and 10.5 in one row. A generator that enforced the plan's
       rule would stop on the committed design, and one that ignored it would leave the layout
       check nothing to hold.
     - medium
     - Even counts sit in one row, odd counts in two cross-coupled lines and one-finger pairs
       side by side, and the centroid offset of every group is printed. ms1 and ms2 run
       cross-coupled over clqc_n8x4_1 and clqc_n8x4_2 (6 and 5 columns) with an offset of
       1.367 um, all in y, and md and mr over the two lines of clqc_n8x4_3 with 4.347 um. The
       one-finger pairs are one finger pitch apart (4.080, 1.580 and 2.080 um), and mn2 sits in
       the centre of mnl's 14 fingers with no offset. From step 8 the sizer's space is to give
       matched groups counts that centre, which is not built.
     - test_centroid_offsets_by_hand in tests/test_layout.py holds the printed offsets to a
       hand calculation from the finger pitch for groups of 1 against 14, 3 against 3, 11
       against 11 and 1 against 1 fingers, and the script check hulq.checks.centroid reads
       every group's offset back from the drawn rows. The sizer's space test belongs to
       step 8 and is not built.


Review of the top cell
----------------------

The top cell of ``python -m hulq layout`` (hulq/layout/top.py, the tables [clqc_rows] and
[clqc_top] of specs/cells.toml) was reviewed against the plan's layout flow and the wiring
allowance, with the extracted node capacitances and the tests of tests/test_top.py, on the first
layout to pass DRC and LVS. The reviewer read the code, the settings and the run outputs, and ran
no DRC, LVS, extraction or simulation. T4 to T6 and T8 are answered by guards in the generator.
The others stand as listed. T10 was found later, by large closed-loop steps on the extracted
amplifier.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - Every node misses its wiring allowance: v2 110.6 fF against 30, v3 42.2 against 20, f1
       123.5 against 15, f2 197.0 against 15, b 41.3 against 15 and out 205.0 against 50
       (runs/clqc_top, wiring.txt). The rows carry most of it, v2 91.6 fF in its five rows
       alone, and the ms1 and ms2 rows hold the f1 and f2 buses side by side for 78 to 86 um.
       Of f2's 46.7 fF to out, 46.5 fF lies in Cm1's own array and adds 0.44 % to Cm1.
     - high
     - None in this step. The allowance takes the extracted values (with Cm1's own part folded
       into Cm1), the rows shorten or part the f1 and f2 buses, and the design is sized again,
       which is the next step's work.
     - ``make wiring`` prints the comparison after every sign-off run. Pending:
       hulq:miss:wiring_allowance.
   * - T2
     - The rows order their buses by name after the rail, so out lies 0.4 um beside v2 in
       clqc_n0p7x2_1 (11.6 fF of v2 to out) and beside v3 in clqc_p0p5x10_1 (8.1 fF), and every
       gate stub crosses under out. Both bridge an inverting gain, so they act as Miller
       capacitance that the grounded allowance never held.
     - high
     - None in this step. The rows are to keep out's bus away from v2, v3, b, f1 and f2, with
       the rail or another net between.
     - test_out_bus_beside_no_high_impedance_node in tests/test_top.py, a strict expected
       failure. Pending: hulq:miss:out_beside_gates.
   * - T3
     - One column leaves mnl about 90 um south of mpl and the out pin, puts Cm1 and Cm2 on
       opposite sides of the pair, and puts the tail row between Cm1 and the pair, which adds
       about 22 um to the f1 and f2 tracks. The cells fill 44 % of the 42920 um2 box, against the
       stretch row's 30000 um2. A capacitor within the straps' span is moved west of them, so
       Cm1 can stand only at an end.
     - medium
     - None in this step. Narrow rows are to share a tier or a second column, with the output
       rows side by side at the out pin.
     - The area row of the specification, a stretch row, printed by every sign-off run.
       Pending: hulq:miss:area.
   * - T4
     - A drain stub widens east and the next finger's source stub west, so the space between
       them is 900 nm less twice the stub width on mpl's row: 200 nm at 0.69 mA a finger, under
       the 210 nm of M2.b.
     - medium
     - The row refuses stubs closer than 210 nm, or 240 nm beside a line wider than 390 nm
       (M2.e), and asks for more fingers.
     - test_widened_stubs_keep_metal2_space in tests/test_top.py, at 0.68 and 0.69 mA a
       finger.
   * - T5
     - With currents for mpl alone every route printed holds and vss is never checked. A
       refusal of the route check or an unreadable technology LEF ended in a traceback.
     - medium
     - The tool refuses a layout in which vdd, vss or out carries no checked route, and the
       route check's errors end the command with one line. The links between a row's two lines
       carry no device current in the sized design and are not widened; Metal1 and the
       contacts along a finger are not checked, since via1 runs its whole length.
     - test_every_current_net_has_a_route and test_missing_lef_ends_cleanly in
       tests/test_top.py.
   * - T6
     - An order entry whose devices all stand in a cell placed by an earlier entry was taken
       silently, so a new sizing that folds mpl into the damping mirror's row would place the
       output device among the v2 rows without a message.
     - medium
     - The tool refuses an entry that places nothing. A row that holds an output device with
       a drain on v2 or v3 is not refused.
     - test_entry_that_places_nothing in tests/test_top.py.
   * - T7
     - The supplies run on two Metal4 straps over the east end of the rows, where the plan
       asks for Metal4 and Metal5 over the rows. Both supply pins lie at the north end, so
       mnl's 1.2 mA returns along about 125 um of the vss strap (about 5 mV). An NMOS row
       narrower than about 9.7 um is refused because its rail misses the strap.
     - low
     - None in this step. Metal5 is left to the capacitors' taps. A vss pin beside the output
       rows and rails carried to the strap belong to the re-drawn floorplan.
     - The strap test of tests/test_top.py (test_straps_cross_every_rail).
   * - T8
     - The pair's n-well is on tail and a PMOS row's on vdd, and the kit keeps n-wells of
       different nets 1.8 um apart (NW.b1). The gap between cells was accepted down to 1 um.
     - low
     - The gap is refused under 1.8 um.
     - test_gap_keeps_wells_apart in tests/test_top.py, at 1.79 and 1.8 um.
   * - T9
     - The route check reads the LEF's figure of a cut layer as mA a cut, where LEF defines it
       per um2 of cut. The kit's process specification gives the same figures in mA a via, so
       today's reading matches the kit.
     - low
     - None. A per-area figure in a later LEF would be over-trusted.
     - None.
   * - T10
     - Sizing run's design extracted, 10 pF, tt, 27 C, 3.3 V: a 0.2 V step rang for good
       (runs/clqc_damping, variants.txt).
     - high
     - Damping 2.0 uA, mpgc and mpoc three fingers, mg2 three.
     - settled_large, settled_mismatch; test_lasting_ring.
