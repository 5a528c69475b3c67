.. ---------------------------------------------------------------------------
.. design_review.rst   Faults found in the plan and their coverage
.. ---------------------------------------------------------------------------

1 Design review
===============

The plan was reviewed against the specification before any circuit was
designed. Each finding below was worked as a concrete failing case, the plan
was changed for it, and each names the bench and row of signoff/ormeta.toml
that covers it. A second set of cases came from a later reading of the plan
and the specification (R1 and R2).

1.1 Findings
------------

The table gives each case, its severity, the fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A replica with gain 4 and gm·R_deg of 1 drops 0.81 V on each load at
       slow_hot. Sharing vcas puts its pair in triode, so the SAR rails at
       code 31.
     - serious
     - A(1 + y) near 4.4, split tails with one bridging R_deg, replica
       cascodes biased from the replica's own common source.
     - replica bench, row replica_headroom at every corner; lna bench prints
       replica_headroom_mv at the last strobe.
   * - DR2
     - A two-pair preamplifier that forms (out_p − out_n) − (ref_p − ref_n)
       sees 400 mV on each pair at balance, so tail mismatch decides.
     - serious
     - One pair compares out_p with ref_p and the other out_n with ref_n, and
       the target ladder hangs from the replica's output common mode. Each
       output reaches its pair through a level shift, so that at balance
       each pair sees only the residual (design failure 1.1).
     - comparator bench, locked row comparator_offset (30 samples at tt).
   * - DR3
     - A loop stuck at code 31 or 0 still passes every locked row.
     - serious
     - Rows hold the settled code inside 3 to 28, and the loop's action with
       iref at 40 and 60 µA. A planted fault swaps the replica outputs.
     - lna and cal benches, rows lna_code_range and cal_code_range; benches
       lna_iref40 and lna_iref60 with their goals. The swapped-output fault is
       listed as pending.
   * - DR4
     - With 0.55 V on R_L at slow_hot the out node sits at 0.53 V, and M1
       leaves saturation at 1.08 V.
     - serious
     - gm 40 mS, Ls 0.75 nH, R_L 116 Ω, and a vcas stack that puts M1 at its
       Vdsat plus 70 mV.
     - lna bench, locked row headroom at every corner.
   * - DR5
     - A DAC spanning 0.5 to 1.5 times the typical current has no spare codes
       at fast_hot.
     - serious
     - The 5-bit DAC spans 0.45 to 1.75 times the typical current in steps
       of 4.2 %.
     - rows lna_code_range and cal_code_range at every corner.
   * - DR6
     - An S-parameter port at rf_out pulls it to 0.16 V through Z0 at DC.
     - moderate
     - Port 2 is AC-coupled at the bench.
     - lna bench stops with an error when rf_out differs by more than 1 mV
       between its AC and S-parameter operating points.
   * - DR7
     - The calibration budget left out the kit's per-instance ΔL, load
       mismatch and a SAR ending a step low.
     - moderate
     - Six separate instances a replica side and a budget with every term.
     - locked row model_cal_spread, pending until the model is built.
   * - DR8
     - The DECT band's noise grows as (ωCtot/gm)² and reached 3.4 dB at
       slow_hot in the old design point.
     - moderate
     - The design point of DR4, noise budget kept for both bands at
       slow_hot.
     - lna bench, locked row nf_1g9 at slow_hot.
   * - DR9
     - A tone across the whole power-up needs about 122,000 time points.
     - moderate
     - The tone starts after done and is measured over 100 ns. Small-signal
       analyses run in their own decks.
     - CI prints each bench's CPU time.
   * - R1
     - Gain measured as v(rf_out)/v(port) hides the drift that calibration
       must remove. With 11.5 Ω of inductor loss and gm down 40 %, the gain
       from a 50 Ω source falls 2.7 dB while that figure falls 1.0 dB.
     - serious
     - Gain is 2·\|v(rf_out)\|/\|EMF\| in every bench, and the replica's
       degeneration is set from the slope measured with it.
     - lna bench, rows gain_1g9, gain_2g4 and function.
   * - R2
     - The RF and spread rows read figures of a configuration of kind models,
       which accepts schematics, so layout capacitance could move S11 and NF
       past their limits unseen.
     - serious
     - lna_core is drawn, signed off in its own configuration of kind
       analog, and every bench of the models configuration simulates the
       netlist extracted from it in the same run.
     - signoff/lna_core.toml (DRC, LVS, extraction, headroom row); every
       RF row of signoff/ormeta.toml on the extracted core.

1.2 Second review of the calibration
------------------------------------

The first cut was measured over 30 fixed-seed mismatch samples, and its
calibrated gain spread 4.5 times wider than the same samples held at code 16.
The calibration measurement of the plan was rebuilt, and one reviewer, given
only the specification and the revised plan, worked the revised measurement at
its limits. The table gives each case, its severity, the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR10
     - Step, target and both level shifts came from separate 2-unit sinks
       (about 2 % σ each) through 10 to 16 kΩ, so the residual spread about
       7 mV σ on a 104 mV target, and the settled code spread from 4 to 20.
     - serious
     - One current through one string of equal rppd segments gives step and
       target as taps. No level-shift sink is left.
     - cal bench at 30 fixed-seed samples at tt, rows cal_code_mismatch and
       calgain_sigma_1g9, calgain_sigma_2g4 beside code16_sigma_1g9 and
       code16_sigma_2g4, goals calgain_3sigma_1g9_db and
       calgain_3sigma_2g4_db.
   * - DR11
     - A 200 mV step with A(1 + y) of 4.4 does not fit 1.08 V.
     - serious
     - A(1 + y) near 1.7 and y near 0.7. The step was set to 100 mV for the
       replica's linearity (B1).
     - replica bench, row replica_headroom (at least 30 mV over codes 0 to
       31) at all five corners.
   * - DR12
     - At 24 fingers a side, single load and bridge resistors take the whole
       budget.
     - serious
     - Each load and the bridge are four parallel segments, drawn
       common-centroid in lna_core.
     - the 30-sample cal rows.
   * - DR13
     - Reversing only the step makes the second search rail.
     - serious
     - The two-search SAR reverses the step, exchanges the target taps at
       the comparator and inverts the decision in its second search, and
       keeps the mean of the two codes, rounded half up. It settles in 38
       cycles.
     - cal and lna benches, rows cal_settle_cycles and settle_cycles; the
       30-sample cal rows.
   * - DR14
     - Mb's mismatch does not shrink with its area, because the kit draws
       ΔL once an instance.
     - moderate
     - Mb at 1:5 as 16 single-finger instances in M1's row, M1 as 16
       instances of five fingers. In the extracted core every finger is its
       own device.
     - code16_sigma rows of the cal bench.
   * - DR15
     - The comparator term and the SAR's last step were under-counted.
     - moderate
     - The two searches cancel the comparator's offset, and the project goal
       holds the comparator at 1.5 mV σ.
     - comparator bench, row comparator_offset and its goal.

1.3 Review of the first cut as built
------------------------------------

The first cut was then tried as a new user would, from its own checkout. The
table gives each case found, its severity, the fix and the test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3
     - Over 30 samples at tt the settled code spread from 4 to 20 and the
       calibrated gain had σ of 0.57 dB at 2.44 GHz, against 0.13 dB at code
       16.
     - serious
     - DR10 to DR15.
     - the 30-sample cal rows in CI.
   * - R4
     - At ss devices with bcs passives, 1.08 V and 85 °C the replica was
       6.5 mV into triode at the last strobe.
     - serious
     - slow_hot_bcs is a fifth corner of the project's configuration, and the
       replica keeps 30 mV over codes 0 to 31 at every corner.
     - replica bench and lna bench at slow_hot_bcs; the Crossings document,
       section 1.2.
   * - R5
     - The calibrated gain follows the MOS process, ss high and ff low.
     - moderate
     - The tails of the replica followed vdd and iref, and its tail mirror
       with them (B4). With the string rebuilt, the project goal of ±0.5 dB
       of tt holds on the extracted core.
     - cal_spread goals at every corner.
   * - R6
     - NF in the DECT band was 3.63 dB at slow_hot, leaving 0.37 dB for
       extraction.
     - moderate
     - The noise breakdown (Noise breakdown, section 1) led to a 120 µm band switch with
       a gate resistor, Cband 470 fF, Cdc 5.4 pF, Rbias 20.8 kΩ and Lg 6.2 nH.
     - noise_breakdown bench; rows nf_1g9 and nf_2g4 on the extracted core.
   * - R7
     - From a checkout whose path holds a capital letter, d_cosim did not load
       the SAR and the bench stopped with "done never rises".
     - serious
     - ngspice runs in the run folder and loads a copy of the SAR by a
       relative, lower-case name; a d_cosim that did not load stops the bench
       with its own message.
     - tcltest cases in tests/powerup.test; .ci/run runs the cal bench from a
       clone under a path with capitals.
   * - R8
     - The code-16 decks overwrote the settled-code data files.
     - minor
     - Each small-signal deck takes a tag in its file names.
     - lna bench run folder.
   * - R9
     - No bench showed stability outside the bands.
     - moderate
     - The lna bench prints the lowest K and μ from 50 MHz to 30 GHz in both
       band states.
     - rows k_wide_1g9, mu_wide_1g9, k_wide_2g4 and mu_wide_2g4 at every
       corner.

1.4 Findings while the measurement was rebuilt
----------------------------------------------

These cases were met in simulation while the plan of section 1.2 was built.
Each changed the plan, and section 1.5 gives the review of the changes. The
string of B2 and B4 replaces the one current of DR10 hung from the
replica's output common mode.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - At gm/Id of 14 and y of 0.7, a 200 mV step steers about 85 % of each
       tail, so the loop holds the tail current as S to the power 0.6 instead
       of gm·ρ, and iref or temperature moves the gain.
     - serious
     - A 100 mV step (16 segments of 500 Ω at 12.5 µA) and a target of
       87.5 mV (14 segments). The offsets that the larger step was meant to
       dwarf are cancelled by the two searches instead. A 50 mV step was
       tried and gave a calibrated σ of 0.18 dB against 0.10 dB.
     - lna_iref40 and lna_iref60 benches and their goals.
   * - B2
     - A string hung from the replica's output common mode puts both target
       taps below it, so each comparator pair stands a half target off
       balance.
     - serious
     - The string's upper part hangs from vdd, whose top segments put ref_hi
       beside the replica's high output at balance. Its lower part, with the
       step, rests on a diode, and one PMOS between them sets the current.
     - replica bench headroom rows; comparator bench at the replica's levels.
   * - B3
     - The comparator's offset depended on which pair sat at the higher
       common mode, by about ±4 mV at a 1.1 V input, so the two searches did
       not cancel it and the loop settled 4 codes above the replica's DC
       crossing.
     - serious
     - Cascoded preamplifier tails and larger input pairs (120 µm by 1 µm),
       with which the loop settles within 0 to 3 codes of the DC crossing.
       The rest is listed.
     - comparator bench; cal bench code against replica bench cross_code.
   * - B4
     - With the whole string hung from vdd, the replica's tails moved by
       0.4 V over the corners and 50 mV with iref, and the tail mirror's
       current about 7 % for 0.12 V, so the calibrated gain lay +0.81 and
       −0.46 dB from tt and moved 0.49 dB with iref.
     - serious
     - The lower part of the string rests on a diode at the replica's
       density, so the tails sit about 0.24 V up at every corner, and the
       replica's cascode gate is taken one Vgs above the tails. The
       calibrated gain then lies within −0.26 and +0.36 dB of tt.
     - goals cal_tracking_1g9_db, cal_tracking_2g4_db, iref40_gain_shift_db
       and iref60_gain_shift_db; Design failures, section 1.9.

1.5 Review of the rebuilt measurement
-------------------------------------

One reviewer with no part in the design was given only the specification
and a plan of the changes of section 1.4 (the string, the replica, the
comparator, the two searches and the mismatch budget, with the figures
measured on the extracted core). The reviewer worked the cases by hand and
with small DC runs of kit devices. The settling of the step reversal and the
target taps, the 38-cycle schedule, the cancellation of the offsets when the
replica's gain differs between the two step polarities, the comparator's
input range and the load and bridge line of the budget held. The table gives
the faults found, their severity, the fix or the reason for none, and the
test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At slow_cold the string needs 0.525 V of rppd and 0.585 V of
       Mlevel's Vgs, more than 1.08 V, so Mstring falls into triode and the
       current is 16 % low (10.5 µA). The step shrinks to about 85 mV and
       the replica's inputs sit 42 mV low.
     - serious
     - None in this cut. The string has since grown by three bottom
       segments and one target segment (cases C2 and C3), and at 1.08 V its
       current is about a fifth low. The target and step are counts of segments of one
       current, so the balance does not move with the current, and the
       offsets that grow against the smaller step are cancelled by the two
       searches. The whole circuit settles at code 9 at slow_cold with the
       calibrated gain within 0.36 dB of tt. Dropping part of the top
       section is the fix should a corner lose its margin.
     - lna and cal benches at slow_cold; replica_headroom at every corner;
       goals cal_tracking_1g9_db and cal_tracking_2g4_db.
   * - C2
     - The tail mirror's diode sits at Vds = Vgs and its sinks at the
       replica's sources, so their ratio moves from 0.86 (slow_cold) to 1.08
       (fast_hot). Calibration holds the replica's current, so M1's current
       moves by the inverse ratio, which no calibration sees.
     - serious
     - Closed. A PMOS-input amplifier in bias_dac, fed a sixteenth of the
       DAC current and switched with cal_en, drives the mirror's gate so
       that the diode's drain sits at the mean of tail_p and tail_n, and the
       PMOS copy that feeds the diode is switched by an NMOS. A series device
       on the diode's drain cannot do this, because the mirror's gate sits
       below the tails at low codes and at fast_hot. Over its design value
       the ratio lies within 0.8 % of tt at codes 0, 16 and 31 at all five
       corners, where it ranged from 0.74 to 1.23. The tails then needed 13
       bottom segments in the string to keep 30 mV at code 31 (Design
       failures, section 1.18). Sign-off run of 4cfce3f: ratio 1.008 to
       1.020 at code 16, replica headroom 43 mV or more.
     - replica bench at five corners (tail_ratio_0, tail_ratio_16 and
       tail_ratio_31) and the goals tail_ratio_spread_0, _16 and _31;
       tail_hold bench (hold_overshoot_pct, at most 20 %); replica_headroom.
   * - C3
     - The swap exchanges both comparator pairs together, so the ratio of
       their gains is not cancelled. At ±87.5 mV each pair runs at 17 % of
       its small-signal slope at slow_cold, and a tail ratio error δ moves
       the balance by 3.6 δ.
     - moderate
     - Closed. The whole circuit's strobes showed the trip 1 to 9 mV above
       balance in both searches (+4.7 mV at tt, +8.8 mV at fast_hot). Its
       cause was the latch's kick, which reached the target taps through
       the preamplifier's Cgd and recovered there far more slowly than on
       the replica's outputs (Design failures, section 1.16). An exchange
       between the pairs cannot remove it (DR20). 2 pF kick capacitors on
       the preamplifier outputs bring the trip within the strobes' one-code
       resolution at every corner, and the comparator strobed in the held
       circuit trips within 0.5 mV of balance at every corner (sign-off run
       of 4cfce3f, Datasheet, section 9, R1).
     - rows lna_trip_residual and cal_trip_residual at every corner;
       comparator_loop bench (comparator_loop_trip, within ±1 mV at every
       corner); fault kick_capacitors.patch; model_code_agreement.
   * - C4
     - At slow_hot_bcs with iref at 40 µA the code is near 29, and with
       3.4 codes of offset σ a search can rail at 31, which biases the mean
       by about −0.33 dB with no flag.
     - moderate
     - None in this cut. iref at 40 µA is a loop-action condition at tt,
       not one of the specification's corners. A sixth bit or a rail flag
       is the fix.
     - lna_iref40 at tt; the model's 200-seed run counts seeds at a code
       end.
   * - C5
     - Both searches round down, so the mean of two equal codes keeps the
       whole step of error, from −1 to +0.5 step.
     - minor
     - None. The budget line of the SAR step is replaced by the model's
       200-seed run and the 30 transistor samples, which include it.
     - logic bench (code against the model's mean of two searches); model
       bench, cal_spread_db; cal bench, 30 samples.
   * - C6
     - Recomputed with the kit's mismatch parameters, the replica's offset
       is 1.56 mV σ (0.40 dB at 3σ before cancellation), the comparator's
       0.42 dB, the string 0.06 dB, the Mb to M1 mirror 0.21 dB, and a tail
       mirror term of 0.11 dB is missing. The budget is 0.65 dB, not 0.36,
       or 0.30 dB in the terms that are not cancelled.
     - minor
     - The model draws every named device per instance from the kit's
       parameters instead of the budget's lines.
     - model bench, cal_spread_db and code_sigma against the cal bench's 30
       samples.


1.6 Review of the trip, the tail mirror and the drawn blocks
------------------------------------------------------------

One reviewer with no part in the design was given only the specification
and a plan of the changes of this section's cases C2 and C3: the kick
capacitors, the strobe brackets and the comparator_loop bench, the tail
mirror's hold amplifier, the longer string, the model's new replica term
and comparisons, the cheaper power-up transient and the three drawn blocks,
with the figures of single-corner runs. The reviewer worked the cases by
hand and with small runs of kit devices. The preamplifier's settling with
the kick capacitors (the 14 kΩ tap settles in about 6 ns, the swap in under
0.1 mV by its strobe), the 38-cycle schedule, the cancellation of the
offsets by the two searches, the hold amplifier's start-up, its offset
(0.2 % of ratio), its switching off, the string's ratio at 1.08 V and the
return to trtol 1 for the tone held. The table gives the faults found,
their severity, the fix or the reason for none, and the test or run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Each search's bracket is one code wide, 1.56 mV at fast_hot's code
       17. The strobe row holds the bracket's point nearest balance within
       ±1 mV, so a trip of −2.5 mV, bracketed by −2.56 and −1.00 mV, passes
       it. The row is sure to catch only errors above 1 mV plus one code,
       about 0.23 dB of gain.
     - moderate
     - The ±1 mV limit is held on the comparator_loop bench's trip, which
       resolves about 0.3 mV, at every corner, and the strobe rows stay as
       the whole circuit's coarse check with their reach stated beside them.
       The comparator_loop bench strobes every 100 ns with iref ramped, not
       at the search's own timing with the code stepped, which is open.
     - comparator_loop_trip at every corner; lna_trip_residual and
       cal_trip_residual; fault kick_capacitors.patch, which the strobe row
       catches at fast_hot (2.77 mV).
   * - D2
     - The step test's 7 % overshoot stands for about 62° of phase margin,
       more than the 54° that the loop broken outside CI found at its worst
       case, and at default tolerances a small step reads the overshoot of
       a sink-mirror servo low by up to a seventh.
     - minor
     - The step test runs at reltol 1e-6 with a 0.2 ns step limit, where it
       gave the same 4.9 % at slow_cold and 7.2 % at fast_hot. A loop broken
       in CI needs a probe in the schematic and is not built.
     - tail_hold bench at every corner.
   * - D3
     - The string's targets, the tail sinks' margin, the power and the
       comparator_loop figures of the plan were taken before the target
       grew to 15 segments.
     - minor
     - Every figure in the datasheet is from the clean-clone sign-off run
       named there.
     - the sign-off run of the datasheet's section 9.
   * - D4
     - Four benches now run the whole-circuit transient at each of five
       corners (lna, cal, the model bench's calibration and comparator_loop),
       at least 42 minutes of CPU, against CI's 30 minutes on 8 cores.
     - minor
     - Benches share no results, so the model bench runs its own
       calibration. CI prints each bench's CPU time.
     - tools/cpu_time.tcl in CI.
   * - D5
     - The specification's offset row is on the schematic, and every bench
       now simulates the comparator extracted.
     - minor
     - The offset deck includes a renamed copy of the schematic netlist,
       and comparator_extracted prints the extracted comparator's offset at
       tt beside it.
     - comparator_offset (schematic, 30 samples) and
       comparator_offset_extracted.

1.7 Third review of the plan
----------------------------

A third reading of the plan after the model and the drawn core, and one
fresh reviewer of its next steps, gave the cases below. Each names the row
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - The comparator trips 4.7 mV (tt) to 8.8 mV (fast_hot) above balance
       in both searches, and the loop settles 3 to 8 codes above the
       replica's crossing.
     - serious
     - Kick capacitors on the preamplifier outputs (case C3).
     - lna_trip_residual, cal_trip_residual, comparator_loop_trip; fault
       kick_capacitors.patch.
   * - DR17
     - The model calibrates to code 11 at tt where the transistors settle
       at 14, so its 200-seed gains lie 0.5 dB below the 30 samples.
     - serious
     - With the trip at balance the two agree. The replica law gains a
       1/gm² term, and the model draws the DAC's sinks.
     - model_code_agreement, model_calgain_1g9 and model_calgain_2g4 at
       every corner; model_code_sigma_error.
   * - DR18
     - The tail ratio moves 0.86 to 1.08 over the corners.
     - serious
     - The hold amplifier (case C2).
     - tail ratio rows and goals; tail_hold_stability.
   * - DR19
     - The power-up transient costs 290 s of the lna bench's 340 s.
     - moderate
     - trtol 7 until the tone and a 30-period tone window (Design
       failures, section 1.17).
     - goal lna_cpu_tt_s, which the drawn blocks' extraction misses
       (pending list).
   * - DR20
     - Exchanging the pairs in the second search restores the first
       search's wiring while the SAR still inverts its decision.
     - serious
     - Not built. The second search keeps its reversal, and the residual
       is removed at the kick's source.
     - comparator_loop bench in both swap states at every corner.
   * - DR21
     - A cascode on the tail sinks needs about 0.26 V under tails that sit
       about 0.24 V up.
     - serious
     - Not built. The hold amplifier works on the reference side only.
     - replica_headroom at every corner.
   * - DR22
     - Either fix alone widens the corner spread.
     - moderate
     - Both landed together. The spread is 0.44 dB in the DECT band,
       inside the 0.5 dB goal and outside the 0.3 dB goal (Design failures,
       section 1.21).
     - goals cal_tracking_1g9_db, cal_tracking_2g4_db and their 0.3 dB
       twins.
   * - DR23
     - Low-gain steering moves M1's current.
     - serious
     - The switched part of the cascode is drawn twice, to rf_out and to
       vdd through Rdump, so the width on d1 is the same in both modes;
       its gates are vcas through transmission gates (datasheet, section
       4.3).
     - m1_current_mode at every corner (lna bench), gain_step_1g9 and
       gain_step_2g4, s11_lo_1g9 and s11_lo_2g4.
   * - DR24
     - Capacitance-only extraction misses the straps of bias_dac and the
       links of cal_ref.
     - moderate
     - bias_dac's tail group and unit arrays sit on a Metal3 and Metal4
       source strap with their ports in the middle of the tail row, which
       brought the resistance-extracted tail ratio from 12.5 % under the
       capacitance-only one to within 0.7 % of it. cal_ref's links are
       measured from its GDS and add 339 ppm to the target-to-step ratio.
     - bias_dac's own sign-off extracts it with resistance and holds the
       tail ratio at codes 0, 16 and 31 within 1 % of the schematic's;
       cal_ref's own sign-off extracts it with resistance and holds the
       ratio; row cal_ref_link_ratio_error.

1.8 Fourth review: mismatch away from tt, the ESD input and CI on two cores
---------------------------------------------------------------------------

A mismatch run away from tt and one fresh reviewer of the next steps (the
ESD-aware input, the low-gain mode's switching and CI on two cores) gave
the cases below. DR26, DR27 and DR30 concern parts that are not built yet
or, for DR30, built without its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR25
     - 5 of 60 samples at slow_hot and 9 of 60 at fast_hot hold one
       decision through the second search from code 16 to code 31.
     - serious
     - The drawn comparator's latch balanced (Design failures, section
       1.25). A common-mode loop on the taps was tried and taken out.
     - cal_open_searches and cal_open_searches_mismatch,
       cal_trip_residual_mismatch; make mismatch-corners, recorded in the
       datasheet with its commit.
   * - DR26
     - A positive discharge lifts vdd and, through Cdc, M1's gate.
     - serious
     - The ESD-aware input is not built yet.
     - none yet.
   * - DR27
     - The kit's supply clamp returns to iovss.
     - serious
     - The ESD-aware input is not built yet.
     - none yet.
   * - DR28
     - The clean clone summed 197 CPU-minutes, and the parts still to come
       bring it to about 250.
     - serious
     - Nodesets of the held circuit, trapezoidal transients, the loop
       action rows on the cal bench, fewer extracted fingers, the balance
       code by bisection, faults at one corner, shares for every bench
       (CI cost document).
     - .ci/run prints every bench's and step's CPU; a clean-clone run
       restricted to two cores.
   * - DR29
     - KLU breaks .noise and .sp decks and turns failed operating points
       into transient ones.
     - moderate
     - KLU is not used: it saved 4.5 % of one transient (Design failures,
       section 1.23).
     - none needed.
   * - DR30
     - Toggling the low-gain mode pulls vcas down.
     - serious
     - Not built. The steering gates still take their charge from vcas,
       and the power-up transient shows a dip of 140 to 200 mV after the
       change (mode_vcas_dip_mv, lna bench); their own copy of the vcas
       stack and a settling row are the next step.
     - mode_code_held and mode_pin_raised show the change only.
   * - DR31
     - An empty input layer would let a rule measure pass.
     - moderate
     - The measures stay in Tcl. The tie distance fails with no substrate
       tie, and a spacing rule with no qualifying pair prints its pair
       count and has no row. A failure on an empty Metal layer is not
       built.
     - tests/layout_rules.test (lub-no-tie, lub-no-nplus).
   * - DR32
     - Strobed as in the IP at fast_hot, the upper preamplifier pair leaves
       saturation and the offset σ reaches 3.37 mV.
     - serious
     - A gain stage before the latch, first-stage loads of 6.5 kΩ.
     - comparator bench, comparator_offset_corners; make
       comparator-mismatch.
   * - DR33
     - The RF tables came from blocks extracted one by one, without the
       assembled IP's wiring, which worsens S11 and lowers gain.
     - moderate
     - The documents say so beside each table.
     - none; documents only.

1.9 Review of a common-mode loop on the target taps
---------------------------------------------------

A change that held the target taps' common mode at the replica outputs' by
an amplifier and a PMOS pass device went to one fresh reviewer, given only
the specification and the change. Its findings are below. The loop was
built, and its attempts are in Design failures, section 1.25. It was taken
out again, so the findings are closed by its removal, and findings 1 and 7
are the reason it could not stay.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The pass device must drop 168 to 218 mV at codes 24 to 31 at
       slow_hot, against the 20 to 100 mV budgeted, and cannot reach the
       taps' height at code 0.
     - serious
     - Loop removed. Built, the string's current fell with the drop.
     - replica bench at slow_cold and slow_hot_bcs (attempts 1 to 3).
   * - R2
     - The amplifier's output cannot fall below its tail, which sets the
       pass device's size.
     - serious
     - Loop removed. Built, a weak-inversion pass device of 200 µm was
       used.
     - none now.
   * - R3
     - The plant gain spreads about 450 times over the codes, so one
       capacitor cannot give both speed and margin.
     - serious
     - Loop removed. Built, a shunt resistor bounded the gain and a broken
       loop showed 52° at code 16 at tt.
     - none now.
   * - R4
     - The first trial must wait for the amplifier to slew from vss.
     - moderate
     - Loop removed.
     - none now.
   * - R5
     - The common-mode check ran only at the balance code.
     - moderate
     - The cal bench prints the common-mode difference at the last strobe
       and the largest at any strobe (common_mv, common_worst_mv).
     - cal bench at every corner.
   * - R6
     - A mismatch row of a few fresh samples may miss every failing seed.
     - moderate
     - The 14 failing samples were rerun by seed, and the recorded sweep
       runs 60 samples at every corner.
     - make mismatch-corners.
   * - R7
     - The copy's sink loses headroom at code 31, and the string's current
       falls.
     - minor
     - Loop removed; this is the failure of attempt 1.
     - replica bench at slow_cold.
