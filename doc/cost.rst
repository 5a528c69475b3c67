.. ---------------------------------------------------------------------------
.. cost.rst            CPU cost of CI and its shares
.. ---------------------------------------------------------------------------

1 CI cost
=========

CI must finish on a machine of two cores within its 120 minutes, so the CPU
summed over a clean-clone `.ci/run` is held at 150 CPU-minutes or less.
`.ci/run` runs as many jobs at a time as `nproc` gives, times each of its steps with GNU time and ends with
`tools/cpu_time.tcl`, which prints the CPU of every bench, every fault's
rerun and every step, and their sums.

1.1 Measured cost
-----------------

The table below gives the CPU of each bench and step in run R8 of the
datasheet, a clean-clone `.ci/run` of commit @@COMMIT@@ on eight cores, which
took @@WALL@@ of wall time and @@TOTAL@@ CPU-minutes in all, beside run R5 of
commit 05c061b restricted to two cores (`taskset -c 0,1`, 74.3 CPU-minutes).
A command bench's figure is the CPU of its ngspice runs; a deck's is its wall
time on one core, which is close to its CPU. Eight jobs at a time run each job
about a third slower than two (a clean-clone run of commit bef8d6c took 96.9
CPU-minutes on eight cores against R5's 74.3 on two), so R8's figures run
high against R5's by that much. Since R5, bias_dac and cal_ref are drawn and
extracted (the whole circuit went from 528 to @@MOS@@ extracted MOS
instances), the lna bench runs its small-signal decks in both gain modes,
the iip3 bench runs its two tones in both modes, and the assembled IP and the
drawn blocks' sign-offs were added.

@@TABLE@@

1.2 Levers
----------

The calibration transient of one cal sample spent 86 % of its 52.9 s in
device evaluation and 8 % in factoring, and every operating point of the
held circuit took about 860 Newton iterations through gmin stepping. The
levers below were adopted, each checked at tt against the figures before it
(Design failures, sections 1.22 to 1.24 for the levers that did not pay).

- Nodesets of the held circuit at mid-scale, written once a bench: an
  operating point near them takes 4 to 15 iterations. The cal bench at tt
  gave the same code, trip and gains to the last printed digit, and the
  model's calibrated gain at tt moved by 0.0004 dB.
- Trapezoidal integration of the power-up transient: a fifth fewer
  iterations, no strobe's residual moved by more than 2 µV, and the tone
  gain at tt rose by 0.06 dB, to 0.04 dB under the AC deck at the same code.
- Trapezoidal integration at 10 ps in the two-tone run: half the
  iterations, IIP3 within 0.03 dB.
- The loop action rows on the cal bench, whose centre gain they compare.
- The balance code of comparator_loop by bisection, in seven operating
  points instead of 32: the same trips within 0.4 µV.
- The tail hold step 180 ns earlier in its run: the same overshoots.
- The replica's cascodes and the comparator drawn with fewer, wider
  fingers: the extracted circuit fell from 702 to 528 MOS instances.
- Faults aimed at one corner where their row fails: the swapped outputs at
  tt (cal_code_centre), the DAC weight at tt (replica_monotonic_tt) and the
  kick capacitors at fast_hot (cal_trip_residual_fast_hot).

The cal bench's mismatch run at slow_hot with 30 samples, which the budget
would allow, was not added to CI. The recorded sweep of the datasheet runs
60 samples at every corner outside CI instead.

1.3 Against the budget
----------------------

R8 is over the 150 CPU-minutes on eight cores. By the ratio of the two runs
of section 1.1 a two-core run would sum about @@TWO_CORE@@ CPU-minutes, an
estimate that no two-core run of this commit has checked. The lna bench at
tt took @@LNA_CPU@@ CPU-s in R8 against its 150 s goal, which stands in the
pending list. The shares reserved for these parts before they were built were estimates
(12 CPU-minutes for bias_dac and cal_ref, 12 for the assembly and 10 for the
low-gain mode). bias_dac and cal_ref drawn and extracted raised every
whole-circuit bench by about 45 % (cal bench at tt, 37 s before and 53.3 s
after, each run alone), well past their share.

The next levers, in the order of what they save:

- The low-gain mode's small-signal decks at the band centres only, where the
  step and S11 rows read them, instead of over both bands.
- bias_dac's tail sinks and diode in wider fingers of one width (106 of its
  249 extracted MOS instances), whose ratio holds only while both sides
  share a finger width (Design failures, section 1.30).
- The tail_hold and replica decks, which simulate the whole bias_dac at five
  corners, at fewer codes.
- A two-core machine for the check of this budget, since eight jobs at a
  time inflate every figure.

