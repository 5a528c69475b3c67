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
     - Gain is 2·|v(rf_out)|/|EMF| in every bench, and the replica's
       degeneration is set from the slope measured with it.
     - lna bench, rows gain_1g9, gain_2g4 and function.
   * - R2
     - The RF and spread rows read figures of a configuration of kind models,
       which accepts schematics, so layout capacitance could move S11 and NF
       past their limits unseen.
     - serious
     - Until lna_core is drawn and extracted in the same run, the figures
       that the specification asks for on the extracted core are listed in
       signoff/pending as met on the schematic only.
     - signoff/pending, row lna_core_layout.
