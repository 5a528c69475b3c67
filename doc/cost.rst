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
datasheet, a clean-clone `.ci/run` of commit 780f934 on eight cores, which
took 38 min 24 s of wall time and 172.1 CPU-minutes in all, beside run R5 of
commit 05c061b restricted to two cores (`taskset -c 0,1`, 74.3 CPU-minutes).
A command bench's figure is the CPU of its ngspice runs; a deck's is its wall
time on one core, which is close to its CPU. Eight jobs at a time run each job
about a third slower than two (a clean-clone run of commit bef8d6c took 96.9
CPU-minutes on eight cores against R5's 74.3 on two), so R8's figures run
high against R5's by that much. Since R5, bias_dac and cal_ref are drawn and
extracted (the extracted blocks now hold 740 MOS instances: lna_core 326,
bias_dac 249, comparator 120, band_switch 24 and cal_ref 21), the lna bench
runs its small-signal decks in both gain modes, the iip3 bench runs its two
tones in both modes, and the assembled IP and the drawn blocks' sign-offs
were added.

.. list-table::
   :header-rows: 1
   :widths: 46 10 14 14

   * - Bench or step
     - Runs
     - R5 (s)
     - R8 (s)
   * - cal (5 corners, 30 samples at tt)
     - 35
     - 1103
     - 2292
   * - loop action, cal_iref40 and cal_iref60
     - 2
     - 55
     - 121
   * - model
     - 5
     - 1113
     - 2071
   * - comparator_loop
     - 5
     - 325
     - 687
   * - lna (both gain modes)
     - 5
     - 327
     - 753
   * - iip3 (both gain modes)
     - 1
     - 118
     - 458
   * - tail_hold, replica, noise_breakdown
     - 15
     - 436
     - 1231
   * - comparator (30 samples) and comparator_extracted
     - 31
     - 228
     - 274
   * - flow, logic, layout_measures
     - 7
     - 189
     - 417
   * - planted faults (eight reruns)
     - 12
     - 345
     - 1080
   * - drawn blocks' own benches (six)
     - 28
     - 
     - 903
   * - assembled IP's reset bench (three corners)
     - 3
     - 
     - 360
   * - sum of the benches
     -
     -
     - 10647

The steps of `.ci/run`, each timed by GNU time, are given in the following
table, with their sum.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Step
     - Wall (s)
     - CPU (s)
   * - band_switch
     - 15
     - 15
   * - bias_dac
     - 446
     - 447
   * - build
     - 5
     - 5
   * - cal_ref
     - 40
     - 39
   * - comparator
     - 50
     - 49
   * - input_bias
     - 14
     - 13
   * - ip
     - 154
     - 168
   * - lna_core
     - 21
     - 21
   * - ormeta
     - 1695
     - 9267
   * - ormeta_ip
     - 225
     - 228
   * - path_check
     - 72
     - 72
   * - tests
     - 3
     - 3
   * - sum
     -
     - 10327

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
of section 1.1 a two-core run would sum about 132 CPU-minutes, an estimate
that no two-core run of this commit has checked. The lna bench at tt took
139.7 CPU-s in R8 against its 150 s goal, and 155.9 s in an earlier
eight-core run of the same circuits, so the goal holds by less than the
spread of a loaded machine. The shares reserved for these parts before they
were built were estimates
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

