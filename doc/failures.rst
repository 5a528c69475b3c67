.. ---------------------------------------------------------------------------
.. failures.rst        Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

1 Design failures
=================

Each note gives the failure as it was seen, its cause and the fix. The runs
named are `signoff sim` runs of the bench at one corner.

1.1 Target ladder standing offset
---------------------------------

Seen
   The calibration settled at code 18 at tt, where the replica's DC sweep
   crosses its target at code 13 (cal bench, tt). The comparator flipped at a
   residual of +10 mV, against a nominal offset of −1.8 mV on its own bench.

Cause
   ref_p sat at the replica's output common mode and ref_n one target below
   it, because a PMOS source above the outputs had no headroom. Each
   preamplifier pair then saw about 65 mV standing, and the two pairs sat
   110 mV apart in common mode, so their standing outputs no longer
   cancelled. This is the failure that the design review's DR2 describes.

Fix
   Each replica output reaches the comparator through Rshift (10.1 kΩ) with a
   6.25 µA sink, a level shift of (Rtarget + Rcommon)/2 times the target
   current. At balance cmp_p meets ref_p and cmp_n meets ref_n, so each pair
   sees only the residual. The cal bench at tt then settled at code 11 with a
   residual of −3.1 mV at the last strobe, one code from the DC crossing.

1.2 Replica out of saturation at 1.08 V
---------------------------------------

Seen
   The replica bench gave a headroom of −86 mV at slow_hot and −78 mV at
   slow_cold, and the lna bench at slow_hot settled at code 17 with the
   calibrated gain 1.0 dB above tt.

Cause
   The replica cascodes' gate (rcas) needed about 1.02 V, which left the
   PMOS source that feeds its stack 40 mV of Vds at 1.08 V. The starved stack
   let the input device on the driven side fall into triode, so the replica's
   gain dropped and the loop added current that the core did not need.

Fix
   The replica cascodes and their stack diode run at half of M2's current
   density (45 µm in 10 fingers), the tail mirror is three times wider, and
   the input level sits 0.15 V above the level diode instead of 0.235 V. The
   replica bench then gave a headroom of +8.4 mV at slow_hot and +25 mV at tt,
   with the DC crossing at codes 12 to 14 over the four corners.

1.3 No idle window before the tone
----------------------------------

Seen
   The lna bench stopped at tt with "done leaves no idle window before the
   tone".

Cause
   done rises 29 cycles after the reset release at 300 ns, at 1.75 µs, and the
   tone started at 1.9 µs, leaving less than the 100 ns power window after
   done and its settling.

Fix
   The tone starts at 2.0 µs.

1.4 Calibration spread wider than a fixed mirror
------------------------------------------------

Seen
   Over 30 fixed-seed mismatch samples at tt the first cut settled at codes
   4 to 20, and its calibrated gain had σ of 0.57 dB at 2.44 GHz, against
   0.13 dB for the same samples at code 16.

Cause
   Step, target and level shifts each came from a separate small sink, and
   their mismatch entered the target ratio directly.

Fix
   One current through one string of equal segments, a 24-finger replica and
   a two-search SAR that cancels the replica's and the comparator's offsets.
   The cal bench's 30 samples then settled at codes 14 to 16 with σ of
   0.10 dB at 2.44 GHz, against 0.075 dB at code 16 (cal bench, extracted
   lna_core).

1.5 Calibration run past the end of the schedule
------------------------------------------------

Seen
   The cal bench stopped with "done never rises" after the SAR gained its
   second search.

Cause
   done rises 38 cycles after the reset release, at 2.25 µs, after the
   transient's 2.0 µs end.

Fix
   The tone starts, and the calibration transient ends, at 2.5 µs.

1.6 Singular matrix in an idle string
-------------------------------------

Seen
   An AC deck held at code 16 stopped on "singular matrix" at a node inside
   the cal_ref string, then converged through gmin stepping.

Cause
   With calibration off the string is fifty rppd segments with no current,
   and ngspice's first Newton step found them without a path of its own.

Fix
   Every node carries a 1 TΩ shunt (rshunt in the sign-off's ngspice
   options), which gives the idle segments a path without moving any figure.

1.7 Comparator offset that follows the common mode
--------------------------------------------------

Seen
   The chopped loop settled 4 codes above the replica's DC crossing at tt and
   10 codes above at fast_hot. The comparator flipped at +6 mV of residual in
   the first search and at −6 mV in the second.

Cause
   Its offset depended on which preamplifier pair sat at the higher common
   mode, at about 1.1 V of input, so it followed the signal through the
   exchange of the taps and did not cancel.

Fix
   Cascoded preamplifier tails, and input pairs of 120 µm by 1 µm, which also
   hold the comparator's own σ at 1.43 mV at the loop's levels (comparator
   bench, 30 samples).

1.8 Replica that loses gain at the slow corners
-----------------------------------------------

Seen
   At slow_hot_bcs the replica met its target only at code 29, and the loop
   railed at code 31.

Cause
   The replica's DC gain falls at ss, hot and with bcs passives together,
   while the core's RF gain falls less.

Fix
   The target was lowered to 0.875 of the step, so every corner settles
   lower, and the string was rebuilt as section 1.9 describes, after which
   slow_hot_bcs settles at code 22.

1.9 Tracking of the replica against the core
--------------------------------------------

Seen
   With the whole string hung from vdd, the calibrated gain lay within
   +0.81 and −0.46 dB of tt at 2.44 GHz over the five corners on the
   extracted core, against a project goal of ±0.5 dB, and moved by 0.49 dB
   for iref at 40 and 60 µA, against 0.2 dB.

Cause
   The replica's tails sat at the input level less a Vgs, and the input
   level hung from vdd by the string's current, so the tails moved by
   0.4 V over the corners and by 50 mV with iref. The tail mirror's output
   current moves about 7 % for 0.12 V of tail voltage, and the loop set the
   core's current by that error. A wide-swing cascoded tail mirror confirmed
   it (iref shifts within one code of ideal) but had no room at slow_cold.

Attempts
   A 50 mV step with decoupled target taps widened the corner spread to
   +1.18 and −1.30 dB. A wide-swing cascoded tail mirror railed the loop at
   fast_hot and slow_hot_bcs. Tail sinks 2 µm long and a tail-referenced
   cascode gate each left the iref shift as it was. Each was taken back.

Fix
   The string's one current comes from a PMOS in its middle, biased by a
   copy of the upper part. The upper part still hangs from vdd and keeps the
   target taps beside the replica's outputs, and the lower part rests on a
   diode at the replica's density, so the tails sit about 0.24 V above
   ground at every corner. The replica's cascode gate is again taken one Vgs
   above the tails. The cal bench then held the calibrated gain within
   −0.26 and +0.36 dB of tt at 1.89 GHz and −0.07 and +0.21 dB at 2.44 GHz
   on the extracted core at the five corners, and the lna bench moved the
   gain by −0.09 and +0.16 dB for iref at 40 and 60 µA.

1.10 Notes from the drawn core and the benches
----------------------------------------------

Each of these was met once and fixed where it was seen.

- LVS found no rppd in the drawn core, because Magic's GDS has no EXTBlock.
  The layout script adds EXTBlock over each resistor's pSD after writing.
- The generator's per-finger gate pads were 0.08 µm apart (M1.b). A Metal1
  bar joins them.
- Single-finger gate bars and short via pads broke M2.d. The gate bar spans
  the whole device and the via pads follow the finger width.
- d1 carried 315 fF with full-length Metal2 over every strip. Vias only at
  the wired end and the signal tracks nearest the row brought it to 191 fF.
- The benches read device margins by instance name, which the extracted
  netlist renumbers. One finger of each device kind is copied at the core's
  own terminal voltages, and the noise breakdown finds M1, M2 and R_L by
  their nets.
- A "gmin stepping" note on stderr split a printed value at slow_hot.
  ngspice's output is line-buffered.
- The 30 µm band switch was 29 Ω at slow_hot and 0.6 dB of NF at 1.89 GHz.
  It is 120 µm with a 10.4 kΩ gate resistor.
- The string's PMOS source first took its gate from a diode at vdd, while
  its own source sits at ref_lo, and it gave half its current. Its gate now
  comes from a PMOS diode under a copy of the string's upper part. An NMOS
  source with a copy of the lower part did not fit under 1.08 V at ss and
  −40 °C.

1.11 Degeneration fault inside the code range
---------------------------------------------

Seen
   With the replica's bridge drawn at half its length, the cal bench settled
   at code 7 at tt and at code 3 at slow_cold, and its calibrated gain fell
   by 1.1 dB at tt. The code rows hold 3 to 28, so neither caught the
   fault.

Cause
   Halving the bridge halves y and raises the replica's gain by about
   (1 + y)/(1 + y/2), 1.25 times. The loop meets the target about 7 codes
   lower, which the room that the code rows leave at both ends absorbs.

Fix
   The typical code is held inside 10 to 18 by a centring row, on the cal
   bench and on the model's calibrated code. The window leaves room for the
   corners, which move the code by up to 8 above and 5 below tt on the
   extracted core.

1.12 Compression transient of the whole circuit
-----------------------------------------------

Seen
   The model bench's first compression run, a 231 ns staircase at 2.44 GHz
   on the whole circuit held at code 16, took 238 s of CPU, and a 33 ns
   part of it read the small-signal gain between 14.77 and 15.21 dB
   depending on the integration method and tolerances.

Cause
   Every one of the circuit's 670 devices is evaluated at each time point,
   about 14 ms a point, and the step control takes about 7 ps steps at
   2.4 GHz whatever the maximum step. Gear integration damps the tone and
   reads the gain low at those steps.

Fix
   The windows were cut to 12.5 ns with 4 ns of settling, the staircase to
   five levels that bracket the 1 dB point, and the integration set to
   trapezoidal. The small-signal reference of the 1 dB point is the lower
   tone's gain in the two-tone window.

1.13 SAR outputs unknown from time 0
------------------------------------

Seen
   In plain Icarus, with rst_n low from time 0, code, cmp_clk, cal_en, swap
   and done read X from time 0 until the first rising clock edge. The logic
   bench gave reset_unknowns = 5 on that RTL.

Cause
   The registers are reset on a falling edge of rst_n through the
   synchroniser. A reset that is low from time 0 has no edge, so the
   registers stay unknown until a clock edge samples rst_n.

Fix
   Each output is ANDed with rst_n. After the first clock edge in reset the
   registers are low, so the gate changes no value. The logic bench then
   gave reset_unknowns = 0, and the cal bench at tt still settled at code 14
   in 38 cycles.

1.14 Global density rules on the routed SAR
-------------------------------------------

Seen
   The first flow run, checked with the platform's minimal KLayout deck,
   gave 15 violations, all of them density rules (AFil.g to g3, GFil.g, M1
   to M5 .j and .k, M1Fil to M5Fil .h and .k, TM1.c and .d, TM2.c and .d).

Cause
   These rules hold over a whole chip. The SAR is a 129 µm block with no
   fill of its own, and the stock flow fills metal only.

Fix
   The routed block is checked with the platform's maximal deck with its
   density rules switched off, which gives 0 violations. Density is left to
   the chip's assembly and fill, and the flow bench's violations figure does
   not count it.

1.15 Staircase short of the 1 dB point at fast_hot
--------------------------------------------------

Seen
   In the first clean-clone sign-off with the model bench, its run at
   fast_hot stopped with "the gain fell by less than 1 dB up to −8 dBm", so
   model_agreement had no value there and the sign-off failed.

Cause
   The staircase of −16, −12 and −8 dBm was set from the 1 dB points at tt
   (−9.0 to −13.3 dBm over codes 4 to 28). At fast_hot the core compresses
   later, and at code 4 its 1 dB point lies near −8.1 dBm.

Fix
   A fourth step at −4 dBm. The 1 dB points of the four corners run with
   the earlier staircase spanned −15.7 dBm (slow_hot, code 28) to −8.1 dBm
   (fast_hot, code 4), inside −16 to −4 dBm.

1.16 Comparator tripping above the replica's balance
----------------------------------------------------

Seen
   The cal bench at tt settled at code 14, three codes above the replica's
   DC crossing. Its strobes show the comparator reading "below target" at
   residuals of +1.06 and +4.04 mV in the first search and the same in the
   second, so the two searches kept the error. On its own bench, with the
   loop's common modes and source resistances of 7 kΩ and 14 kΩ on the
   target taps, the same comparator tripped within 1.5 mV of balance.

Cause
   The residual jumps by 20 to 45 mV at each strobe. When the StrongARM
   fires, its input devices pull the preamplifier outputs down, and this
   kick reaches the preamplifier's input gates through their Cgd. The
   replica's outputs are held by 137 Ω and recover at once, while the
   target taps sit behind the string and the swap gates and keep the kick
   through the decision. The two taps do not sit behind equal impedances,
   and the two pairs do not have equal gains where their common modes
   differ, so the kick moves the trip. Swapping the step and the taps
   mirrors both effects, so they keep their sign in the replica's frame and
   the mean of the two searches does not cancel them.

Fix
   Ckick_p and Ckick_n, 1 pF of cap_cmim on each preamplifier output, take
   the latch's kick before it reaches the inputs. The preamplifier's output
   pole moves to about 16 MHz, well inside the two cycles a trial settles.
   The cal bench then settled at code 11 at tt with the trip bracketed
   between −0.54 and +1.04 mV in both searches, and at code 12 at fast_hot
   with the trip bracketed between −0.04 and +1.46 mV. The comparator
   strobed inside the held circuit at its loop voltages, with iref ramped
   through balance, trips at +0.17 mV at tt and +0.09 mV at fast_hot
   (comparator_loop bench). The 30-sample offset at tt went from 1.43 to
   1.23 mV σ. Once the comparator was drawn, its trip at slow_hot_bcs rose
   to between +0.77 and +1.61 mV, and the loop settled two codes above the
   model there (first clean-clone sign-off of the drawn blocks). With 2 pF
   on each output the bracket fell to +0.39 to +1.24 mV and the code to 22,
   one above the model (cal bench, slow_hot_bcs). The pole at 8 MHz still
   settles a trial to 0.7 % of its step in its 100 ns.

1.17 Power-up transient over its CPU budget
-------------------------------------------

Seen
   The lna bench took 322 s of CPU at tt (lna bench, tt). A rerun of its
   power-up deck spent 167 s of 227 s in the 121 ns tone window, at steps
   of about 7 ps. A 5 ns maximum step before the tone saved only 10 % of the
   search's Newton iterations.

Cause
   ngspice lowers the truncation error factor trtol from 7 to 1 in any deck
   with XSPICE devices, and d_cosim is one. The search and the tone therefore
   ran seven times tighter than in a plain deck. At trtol 7 throughout, gear
   reads the tone gain 0.17 dB low.

Fix
   The search runs at trtol 7 (set xtrtol=7) with a 5 ns maximum step. A
   stop at the tone's start returns trtol to 1 for the tone, which starts at
   2.45 µs and is read over 30 periods after 4 ns of settling. The bench then
   took 126 s at tt with the code, the cycle count and the small-signal
   figures unchanged, the tone gain 0.002 dB and the power 0.007 % off, and
   every strobe's residual within 0.3 µV (lna bench, tt, lna_core alone
   drawn).

1.18 Replica tail mirror away from the tails' level
---------------------------------------------------

Seen
   Over its design value of 6.125 DAC currents, the tail sinks' current
   ranged from 0.74 (slow_cold, code 31) to 1.23 (fast_hot, code 0) in the
   replica bench, and from 0.79 to 1.07 at code 16.

Cause
   The sinks run in weak inversion at 0.5 µm, where barrier lowering moves
   their current by about 1 % for 10 mV of drain voltage. The mirror's diode
   had its drain at its own gate, 0.17 to 0.39 V over the corners and codes,
   while the tails sit between 0.21 and 0.33 V.

Attempts
   A series NMOS on the diode's drain was not built, because the mirror's
   gate sits below the tails at low codes and at fast_hot. A first amplifier
   on the mirror's gate still left the ratio 5 to 6 % low at code 31 at the
   slow corners, where the PMOS switch under the PMOS copy, its gate at
   ground, pushed the copy into triode. With an eighth of the DAC current in
   the amplifier the loop's phase margin was 45° at slow_cold, code 0.

Fix
   A PMOS-input amplifier, fed a sixteenth of the DAC current, drives the
   mirror's gate so that the diode's drain sits at the mean of the two tails,
   and the copy's switch is an NMOS driven from cal_en. The ratio then lies
   within 0.8 % of tt at codes 0, 16 and 31 at all five corners, and a loop
   broken outside CI showed 54° or more of phase margin. With the ratio held
   the tails carry up to a fifth more current at code 31 at the slow corners,
   and the tail sinks' margin fell to 9 mV at slow_hot_bcs. Thirteen bottom
   segments in the cal_ref string, where there were ten, gave the replica
   43 mV or more over codes 0 to 31 at every corner (replica bench, five
   corners).

1.19 Extracted comparator deciding the wrong way
------------------------------------------------

Seen
   The first drawn comparator read the ramp's early strobes the wrong way
   with 31 mV at the latch's inputs, so the offset deck found no flip.

Cause
   Left-edge packing put the clock track beside lat_b alone (10 fF from clk
   to lat_b, almost none to lat_a), and the b side's devices were not
   mirrored, so the two latch nodes had different neighbours.

Fix
   Fixed lanes carry lat_a and lat_b side by side, each with its own set
   node beyond it, with the clock far above. The b side and the right-hand
   tails are drawn as mirror images. The extracted offset at tt became
   −1.32 mV against the schematic's −1.30 mV.

1.20 Notes from drawing the comparator and the RF path
------------------------------------------------------

Output buffer left unconnected
   LVS found the kit buffer's pins on nets of their own. Magic drops a Via1
   where a Via2 is painted on the same square, and a 0.19 µm Via1 area gives
   no cut. Each pin gets a 0.2 µm Via1, and the stub's Via2 sits along a
   Metal2 pad.

Metal2 space under the gate bar
   M2.b errors came up on two-finger and long comparator devices, because
   the generator puts the drain vias' Metal2 0.205 µm under the gate vias.
   The comparator lifts the gate bar by 0.04 µm, and its dummies get one
   Metal2 plate over their top.

Wire loads refused by LVS
   band_switch failed LVS on an ideal element, its estimated wire load. The
   three drawn blocks are matched against netlists that the Makefile writes
   without those loads, while the schematic runs keep them.

Noise breakdown after drawing input_bias
   The Rbias group matched the resistor's schematic name, which the extracted
   netlist renumbers, so the bench would have stopped on an empty group. The
   group is now the block's instance, since Rbias is its only noisy device.

1.21 Calibrated gain short of the 0.3 dB goals
----------------------------------------------

Seen
   With the comparator tripping at balance and the tail ratio held, the
   calibrated gain at the band centres moved from tt by −0.49 dB (1.89 GHz)
   and −0.35 dB (2.44 GHz) at slow_cold, and −0.45 and −0.21 dB at
   slow_hot (cal bench, five corners). Each error had been hiding part of
   the other, as the design review's DR22 expected.

Attempts
   1. Both fixes, target of 14 segments and 13 bottom segments: spreads of
      0.49 dB (1.89 GHz) and 0.35 dB (2.44 GHz), codes 5 to 15.
   2. Twelve bottom segments, so that the string sags less at 1.08 V: the
      same codes and gains at every corner, so the sag is not the cause.
   3. A target of 15 segments, which puts the code near the middle of the
      DAC's range: spreads of 0.44 dB and 0.29 dB, codes 8 to 21.

Cause
   The loop holds gm·ρ of the replica, and the remaining spread follows the
   passive corner: the two wcs corners sit 0.42 to 0.44 dB low in the DECT
   band and slow_hot_bcs, with ss devices and bcs passives, within 0.01 dB
   of tt. The DECT match also moves with Cband's cap_cmim corner, which no
   DC replica sees. Over 30 samples at tt the calibrated gain's σ is 0.128
   and 0.122 dB, against 0.079 and 0.076 dB at code 16, so 3σ is 0.38 and
   0.37 dB (cal bench, 30 samples, blocks other than lna_core on their
   schematics).

Fix
   None yet. Attempt 3 is kept. The 0.5 dB goals hold at every corner, and
   the 0.3 dB goals stand in the pending list with their best figures.

1.22 Model one code below the whole circuit at slow_hot
-------------------------------------------------------

Seen
   At slow_hot the whole circuit settled at code 14 and the model at 13, so
   the model's calibrated gain lay 0.23 dB below the transistors' at their
   code, against the project's 0.2 dB row (model bench, slow_hot).

Cause
   The replica's residual crosses zero between codes 13 and 14, at about
   1.3 mV a code. In the power-up transient the first search kept code 12,
   with its trip bracketed between −2.10 and −0.73 mV, and the second kept
   code 15, with its trip between +1.82 and +3.08 mV, so the mean rounded up
   to 14. The drawn comparator's offset reverses between the two search
   states and splits the searches about the crossing, which a model at zero
   comparator offset does not see.

Attempts
   1. Model at zero comparator offset: code 13 (one code low).
   2. The model bench reads the extracted comparator's trip in each search
      state from a block run of the comparator alone, with its inputs at the
      held circuit's node voltages and impedances at the balance code. The
      trips came out at −1.75 and +1.87 mV at slow_hot, inside both brackets
      of the transient, and −1.13 and +1.43 mV at tt. The model keeps the
      half difference as an offset that reverses with the search and the
      mean as a trip that both share. It still settles at 13, because the
      replica's residual at code 15 is 1.88 mV in the block run's operating
      point, 0.01 mV above the trip, while the transient read 1.82 mV at its
      strobe.

Fix
   None yet. Attempt 2 is kept, because it gives the model the drawn
   comparator's offsets at every corner and the model's code at tt did not
   move. The two rows stand in the pending list with their best figures.

1.23 Bench cost levers that did not pay
---------------------------------------

Seen
   Before any change, the calibration transient of one cal sample at tt ran
   3,531 time points and 11,532 Newton iterations in 52.9 s, of which 45.5 s
   went to loading the matrix (device evaluation), 4.2 s to factoring and
   0.7 s to solving (ngspice rusage, cal bench, tt). Every operating point of
   the held circuit took about 860 iterations, because Newton's method from
   zero does not converge on the whole circuit and ngspice falls back to gmin
   stepping.

Levers measured and left out
   - KLU in place of Sparse cut the transient to 50.5 s, since factoring is
     a small share of the time. It was not adopted, because KLU breaks
     .noise and .sp decks and its gain does not pay for a second solver in
     the project's decks.
   - reltol 1e-3 took 40 % fewer iterations, but the second search took
     another path: the last strobe's residual moved from −1.09 to −4.02 mV
     and the trip bracket by 0.7 mV, far beyond a tenth of the trip row's
     1 mV.
   - A 10 ns step limit saved 1.5 % of the iterations.
   - Gear at 10 ps steps in the two-tone run read IIP3 0.15 dB higher than
     at 5 ps. Trapezoidal integration at 10 ps read it within 0.03 dB and
     is used.
   - The model's replica sweep was rewritten as a DC sweep, so that each
     code starts from the last code's solution. Each code step switches DAC
     gates by a full logic swing through the kit buffers, and Newton's
     method from the previous code still failed at 48 of 64 points, which
     took 9,516 iterations for 32 codes, about as many as separate operating
     points. Nodesets from mid-scale converge only near code 16 in the first
     search state. The sweep keeps one operating point a code.

1.24 Drawn comparator off balance after widening its fingers
------------------------------------------------------------

Seen
   With its multi-finger devices redrawn at 8 and 10 µm a finger, the input
   pairs at ng=12, the extracted comparator read the first strobe 3 mV below
   the target as above it (decide bench of comparator.toml, fast_hot, one
   wrong decision in 24). A strobe once through the same deck tripped at
   −3.4 mV of input, against −2.9 mV on the previous drawing.

Cause
   The latch had been 4.5 mV off balance at pa_p and pa_n at fast_hot on
   the previous drawing as well, because lat_b carried 0.6 fF more than
   lat_a. The stubs of lat_b and set_b crossed tracks that those of lat_a
   and set_a did not, lat_a lay nearer the vdd track, pa_p and pa_n ran over
   the a half of the latch only, and di_b had a lane further out than di_a.
   At fast_hot the latch moves by about 3 mV of input for each femtofarad
   of difference between its two nodes. The wider fingers then took the
   preamplifier's gain at fast_hot from 1.57 to 1.33, since the pairs work
   near triode there and the wider fingers' lower threshold raised their
   sources by 15 mV (schematic, operating point at fast_hot).

Fix
   The stubs of lat_a, lat_b and set_a run on to set_b's track, di_a and
   di_b share one lane, a vdd shield lies as far above lat_b as the vdd
   track lies below lat_a, and pa_p and pa_n run on to the latch's right
   end. lat_a and lat_b now differ by 0.1 fF. The once-strobed deck trips
   between 0.0 and +0.3 mV at the five corners, where the previous drawing
   tripped between −0.8 and −2.9 mV. The kick capacitors were also moved
   off the latch to sit side by side above the loads, because the one over
   the latch coupled 2.3 fF from clk into pa_n alone.

1.25 Second search that never flips
-----------------------------------

Seen
   In fixed-seed mismatch runs of the cal bench with 60 samples on the
   design before this note, samples 33, 40, 43, 47 and 50 at slow_hot and 9,
   16, 33, 35, 40, 43, 47, 50 and 55 at fast_hot ended their second search
   at code 31. Sample 47 at slow_hot, rerun alone, settled at code 21 with
   15.53 dB at 2.44 GHz, against 14.51 dB at the corner's own code.

Cause
   The strobes of sample 47 at slow_hot were read with the comparator's
   inputs, preamplifier outputs and tails. The first search tripped between
   −3.8 and −2.3 mV. At the first strobe of the second search (code 16) the
   comparator read a residual of −2.3 mV (comparator frame) the wrong way,
   because its offset in the second search state sat below −2.3 mV. The
   search went on to code 24. There the replica outputs' common mode lay 81
   to 92 mV below the target taps' (out_p − ref_p = −91.6 mV, out_n − ref_n
   = −81.2 mV), and at codes 28 to 31 up to 131 mV below. Both
   preamplifier pairs were steered fully, their output difference shrank
   from −5.9 to −1.5 mV as the code rose, and it no longer followed the
   residual of −10 to −16 mV. The latch read the same way at every strobe.
   Two things made it: the taps hang from vdd while the replica's common
   mode falls with the code, so away from balance each pair carries the
   common-mode difference as a standing input; and the drawn comparator's
   latch nodes were loaded unequally (Design failures, section 1.24), which
   gave it a state-dependent offset of a few mV at the hot corners.

Attempts
   1. An amplifier held the taps' common mode at the replica outputs' through
      a PMOS pass device above the target, with the string's copy hung from
      the same node. The five slow_hot samples bracketed, but the string's
      current fell wherever the pass device dropped more than the fixed
      segments had, since the string runs from vdd to a diode with its PMOS
      nearly in triode at the slow corners. The replica's headroom fell to
      2.7 mV at slow_cold and 0.9 mV at slow_hot_bcs, and its output was no
      longer monotonic at slow_cold (replica bench).
   2. The same loop with a 4.6 kΩ shunt, which holds the drop to 115 mV:
      headroom 27.9 mV at slow_hot_bcs, under the 30 mV row.
   3. A 4.1 kΩ shunt (100 mV): every row met at the five corners, but with
      the rebalanced comparator sample 16 at fast_hot ended its first search
      at code 31 and sample 47 at fast_hot tripped at −2.06 mV.

Fix
   The comparator's latch balanced in the drawing (lat_a and lat_b within
   0.1 fF, one-strobe trip within 0 to +0.3 mV at the five corners), with
   the taps hung from vdd as before. Rerun alone, every one of the fourteen
   samples above and sample 40 at tt bracketed the crossing with the mean of
   its brackets within ±1 mV of balance, and settled at codes 13 to 14
   (slow_hot) and 17 to 18 (fast_hot) (cal bench, those samples). The
   common-mode difference at the strobes still reaches 40 to 86 mV in
   these samples, so the preamplifier's tolerance of it stays the margin
   that the mismatch rows watch. The model's comparator is linear and takes
   its trips from the extracted comparator's block run, so it needs no term
   for the saturation, which the fix keeps the searches away from.

Still open
   The recorded sweep of 60 samples at each corner (make mismatch-corners at
   commit ecbcd65) found no open search at tt, slow_cold, slow_hot and
   fast_hot. At slow_hot_bcs 10 of 60 samples ran their first search from
   code 16 to code 31 with the replica outputs' common mode 84 to 88 mV under
   the taps', and settled at codes 23 and 24, two or three above the
   corner's 21. The saturation of the preamplifier away from balance is
   still the mechanism there. A preamplifier that keeps its pairs linear
   over about ±150 mV of standing input, for example by degenerating them,
   is the next step, and it must keep the comparator's offset row. The
   corner stands in the pending list with its count.

1.26 cal_ref drawn: ratio deck, track end and link measure
-----------------------------------------------------------

Seen
   Three faults were met while cal_ref was drawn. Its own ratio deck read
   nothing at slow_cold, slow_hot and slow_hot_bcs. KLayout's DRC reported
   M2.c1 at (20.3, −2.8) µm. The first link measure gave −21 ppm of ratio
   error where the links add +339 ppm.

Cause
   The deck drove the string at 12.5 µA, which the fully-on string reaches
   only at the typical and fast corners (9.3 µA at slow_cold). The vss
   track stopped at its last stub, short of the tie strip's Via1. The region
   code of the measure cuts every shape at every height used anywhere in the
   layout, which left some Via2 cuts on 0.02 µm slivers and read the upper
   Metal3 links at 8.0 Ω.

Fix
   The ratio is read at 8 µA at every corner. The track runs to the end of
   the strip. The measure joins stacked pieces of one width again, and the
   case links-cut fails the old version.

1.27 bias_dac drawn: finger widths against the mirror ratios
--------------------------------------------------------------

Seen
   With its base, string and comparator sinks drawn in 7 and 8 µm fingers,
   the calibration settled at code 12 at tt instead of 14 (cal bench, tt).
   With the tail sinks in 19.6 and 24.5 µm fingers beside a diode in other
   widths, the tail ratio rose from 1.020 to 1.035, and 16.8 µm sinks
   beside a 16 µm diode gave 1.054 (replica bench, tt).

Cause
   The device model's current per width depends on the finger's width, so a
   mirror whose two sides use different finger widths is off its width
   ratio.

Fix
   Every sink ratioed to Mreference keeps Mreference's 4 µm finger (the base
   sink as ten 4 µm fingers and one of 2 µm), and the tail sinks and their
   diode use one finger width, so each ratio is a ratio of finger counts.

1.28 Low-gain mode: M1's current, step and IIP3
-----------------------------------------------

Seen
   With the steered copy of the cascode draining straight to vdd, M1's
   current moved 1.6 % between the modes. With a drain resistor added, a
   90/210 µm split gave a step of only 7.9 dB. A first drawing with 8.75 µm
   fingers failed LVS with d1 shorted to both steering nets. Low-gain IIP3
   at tt lies 3.7 dB below high-gain IIP3, against a row that asks for 8 dB
   above it (iip3 bench, tt).

Cause
   The copy to vdd sat at a higher Vds, so by drain-induced barrier
   lowering its Vgs fell and d1 rose by about 14 mV. Its drain resistor
   loads it more than R_L loads the fixed part, so the fixed part takes
   more than its width's share of the RF current. The lifted fingers put
   the gate bar against the d1 track. In the high-gain mode the output's
   third-order product equals that of M1's current (−66.4 dBc in M1,
   −67.2 dBc at rf_out), so the input device sets IIP3, and steering after
   M1 cannot remove it; in low-gain mode the uneven split between rf_out and
   the drain resistor adds a term of its own (−59.7 dBc at rf_out).

Fix
   The copy to vdd drains through Rdump, R_L scaled by 300/232.5, which
   holds M1's current within 0.5 % at every corner. The fixed part is
   67.5 µm of the 300 µm, which gives a 9.4 to 10.3 dB step. The cascode is
   drawn in 7.5 µm fingers.

Attempts on IIP3
   Each kept M1 and the match, on the schematic at tt:

   1. 2 pF from Rdump's node to vss: the step rose from −3.5 to +0.5 dB.
   2. The copy's drain straight to vdd: +3.95 dB, but M1's current moves
      1.6 %, which fails its 1 % row, and the gain comes from a cancellation
      of two third-order terms that no corner holds.
   3. Rdump at half its value: −0.3 dB.

   Reaching 8 dB needs less drive on the input device (an attenuator, more
   degeneration or a lower bias), each of which moves M1 or the match. The
   row stands in the pending list with its best figure.

1.29 Assembly: stacks that found no room above a pin
-----------------------------------------------------

Seen
   The first assembly script placed each strap's via stack on the pin's
   label and stopped on three blocks: input_bias's pad port, a Metal5
   bottom plate wholly under the TopMetal1 of Cdc; its vss port, a 0.5 µm
   tie strip under the Rbias stack; and bias_dac's code ports, short Metal2
   pieces 2 µm apart between long tracks.

Cause
   A stack needs a TopMetal1 pad of 2.2 µm with 1.7 µm of space, and its
   TopMetal2 strap 4.6 µm from the next one, while the ports sit where the
   blocks' tracks and plates leave them.

Fix
   The stacks stop at Metal5 over the pin, and a straight or L-shaped
   Metal5 jog of up to 24 µm carries them to a spot where TopMetal1 is free
   and the strap keeps its pitch. A port with no clear spot leaves on its
   own layer by a stub of 2 to 10 µm first. Each stack's pads are added to
   the block's shapes before the next port is placed. The cases are in
   tests/layout_landing.test.

1.30 bias_dac's source strap and its cost
-----------------------------------------

Seen
   With bias_dac extracted with wire resistance, the cal bench at tt
   settled at code 16 instead of 14, and the tail ratio at codes 7 to 9 fell
   to 0.990 against 1.017 with capacitance only. Its own deck read the tail
   ratio 12.5 to 13.8 % under the capacitance-only extraction. The whole
   circuit's benches also ran 60 to 75 % longer once bias_dac was extracted
   with its 396 MOS instances (cal bench at tt, 69.6 s against about 37 s).
   Widening the tail fingers alone did not bring the ratio back.

Cause
   The replica tails' 2 to 3 mA returned along a 1.2 µm Metal2 vss track to
   a port at the far end of the block. With seven-finger sink units beside a
   single-finger diode, each of the diode's source columns carried half the
   current of the sinks', and the via drop on those columns left the sinks'
   Vgs about 0.43 mV under the diode's, about 1.3 % of tail current. At
   L = 0.5 µm one finger carries 5.57 µA/µm at 24 µm of width, 4.37 at
   12 µm and 3.02 at 4 µm, so a mirror whose sides differ in finger width
   is off its width ratio; cascodes of 2 to 16 µm fingers pushed the DAC's
   step error to 0.13 LSB on the schematic.

Fix
   The tail sinks and their diode are 106 fingers of 24 µm, each its own
   device, with the diode placed for the sinks' mean strap drop. A Metal3
   and Metal4 strap runs under the tail row and over the unit arrays, with
   the vss and tail ports in the middle of the tail row. The unit cascodes
   are one row of 8 µm fingers, and the PMOS mirrors 20 µm fingers. The
   resistance-extracted tail ratio lies within 0.7 % of the capacitance-only
   one and 0.4 % of the schematic's, and the cal bench settles at code 14 at
   tt with bias_dac extracted either way. bias_dac extracts to 249 MOS
   instances, and the cal bench at tt took 53.3 s. bias_dac's own sign-off
   extracts it with resistance and holds the tail ratio; the models
   configuration keeps capacitance only, where resistance tripled the cal
   bench's time.

1.31 Calibrated gain further from tt at the wcs corners
--------------------------------------------------------

Seen
   In the clean-clone CI run R8 the calibrated gain, lowest over each band,
   lay 0.50 dB (DECT, slow_hot) and 0.33 dB (Bluetooth, slow_cold) from tt,
   where the run before the low-gain mode and the drawn bias_dac gave
   0.43 and 0.28 dB. The codes at those corners did not move.

Cause
   Not isolated. The lna bench with the low-gain mode and bias_dac still a
   schematic gave the DECT band 0.43 dB under tt at the wcs corners, and the
   cal bench with bias_dac drawn gave 0.48 dB (slow_cold) and 0.50 dB
   (slow_hot), so the drawn bias_dac is the likelier cause. Calibration holds
   the replica's current, and M1's current follows it through the PMOS
   return mirror to Mb, whose fingers went from 5 µm in the schematic to
   20 µm in the drawing; a finger
   width that moves a mirror's ratio differently at each corner would move
   the calibrated gain by this much.

Fix
   None yet. The 0.5 dB tracking goals are met (0.4992 and 0.3335 dB) and the
   0.3 dB goals stand in the pending list.

1.32 Comparator offset at fast_hot with the IP's strobe
-------------------------------------------------------

Seen
   Strobed as in the assembled IP, through the kit's sg13g2_buf_2 with
   190 fF of cmp_clk wiring, biased from bias_dac and compared with cal_ref's
   taps at the replica's balance common mode, the schematic comparator's
   offset σ at fast_hot was 3.37 mV over 90 samples, with trips from −6.74
   to +11.76 mV, against the specification's 3 mV. The other corners gave
   0.89 to 2.15 mV over 30 samples, tt 1.31 mV. The earlier deck strobed
   through an ideal source with 1 ns edges, which halved the latch's
   offset, and ran its samples at tt alone.

Cause
   The pair that compares out_p with ref_p sits 0.09 to 0.11 V under vdd.
   At fast_hot its source lies at 1.00 V and its drains at 1.055 V, 80 mV
   short of saturation, and the preamplifier's gain at balance was 1.27,
   against 2.51 at tt (DC sweep of the schematic at the loop's levels).
   The StrongARM's own offset, larger with the buffer's sharp edge, then
   reached the input nearly undivided. The pair works in weak inversion,
   where the gain of a resistively loaded pair is its gm/I times half its
   load drop, and at fast_hot the room between the taps, the pair's Vgs and
   vdd leaves about 0.18 V for drop and drain.

Attempts
   DC sweeps of the schematic at the five corners, at the loop's levels:

   1. Input devices of the same area with smaller W/L (40 by 3 µm down to
      20 by 6 µm) raise their Vgs but lower gm/I. Gain at fast_hot rose to
      1.46 at best while tt fell to 1.99.
   2. Loads of 7 to 8.6 kΩ restore saturation at fast_hot but give it a
      gain of 1.6 to 1.7, and 1.1 to 1.3 at slow_hot_bcs.
   3. PMOS sources bleeding half of each load's current leave the resistors
      a smaller drop, but the PMOS sit in triode with 0.15 V across them,
      and the gain at tt fell to 1.9 to 2.1.

Fix
   A gain stage between the two-pair preamplifier and the latch. The first
   stage's loads fall to 6.5 kΩ, so the upper pair keeps its drains above
   saturation at every corner, and a second NMOS pair of 80 by 1 µm with a
   cascoded 25 µA tail and 15.6 kΩ loads drives the latch, whose inputs sit
   about 0.2 V under vdd. The preamplifier's gain at balance is 3.2 to 11.8
   over the corners, 5.7 at fast_hot and 7.8 at tt, with the upper pair
   3 mV above saturation at fast_hot and 48 mV or more elsewhere. Each stage's outputs
   carry 1 pF of cap_cmim. Figures of the offset after the fix are in the
   datasheet's section 5.4 (run R11).

   With the gain stage the latch's kick no longer reaches the target taps:
   without any kick capacitor the cal bench at tt, fast_hot and
   slow_hot_bcs settled at the same codes with its trip brackets holding
   balance, and the comparator_loop bench tripped at +0.43 mV (fast_hot)
   and +0.59 mV (slow_hot_bcs), all on the schematic comparator. The
   planted fault that leaves the capacitors off is therefore no longer
   caught and stands in the pending list.

Still open
   Over the cal bench's 30 samples at tt the gain at code 16 spreads exactly
   as before (0.092 dB at 1.89 GHz), but 5 of the 30 samples settle one
   code apart from the run with the single-stage comparator (cal bench at
   tt on both designs, the same hour). Each search's code moves with the
   comparator's own mismatch draws, which the new devices change, and the
   mean of the two codes is rounded, about 0.15 dB a code at tt. The
   calibrated gain's 3 σ went from 0.295 to 0.313 dB at 1.89 GHz and from
   0.285 to 0.302 dB at 2.44 GHz, over the project's 0.3 dB goals, and the
   transistors' code σ fell from 0.461 to 0.434, which puts the model's
   0.609 40 % over it against the 30 % goal. These goals stand in the
   pending list. No attempt on them was made here.
