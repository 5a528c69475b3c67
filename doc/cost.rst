.. ---------------------------------------------------------------------------
.. cost.rst            CPU cost of CI and its shares
.. ---------------------------------------------------------------------------

1 CI cost
=========

CI must finish on a machine of two cores within its 120 minutes, so the CPU
summed over a clean-clone `.ci/run` is held at 150 CPU-minutes or less, and
every bench and step has a share of it. `.ci/run` runs as many jobs at a
time as `nproc` gives, times each of its steps with GNU time and ends with
`tools/cpu_time.tcl`, which prints the CPU of every bench, every fault's
rerun and every step, and their sums.

1.1 Measured cost
-----------------

The table below gives the CPU of each bench and step in run R5 of the
datasheet, a clean-clone `.ci/run` of commit 05c061b restricted to two cores
(`taskset -c 0,1`), which took 39 min 16 s of wall time and 74.3
CPU-minutes in all. A command bench's figure is the CPU of its ngspice runs;
a deck's is its wall time on one core, which is close to its CPU. The
"Before" column is the same report on a `signoff run
signoff/ormeta.toml` of a clean clone of commit e17e651, before the levers
of section 1.2, on eight cores with other simulations running beside it, so
its figures run high by up to about a third. A clean-clone `.ci/run` of the
design before that commit took 197 CPU-minutes and 31 min 9 s on eight
cores. In R5 the kick capacitor fault's patch did not apply and its cal run
did not run; its fast_hot run costs about 35 s.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Bench or step
     - Runs
     - Before (s)
     - R5 (s)
     - Share (CPU-min)
   * - cal (5 corners, 30 samples at tt)
     - 35
     - 2305
     - 1103
     - 22
   * - loop action, cal_iref40 and cal_iref60 (lna_iref40, lna_iref60 before)
     - 2
     - 329
     - 55
     - 2
   * - model
     - 5
     - 2260
     - 1113
     - 22
   * - comparator_loop
     - 5
     - 935
     - 325
     - 7
   * - lna
     - 5
     - 898
     - 327
     - 7
   * - iip3
     - 1
     - 387
     - 118
     - 3
   * - tail_hold, replica, noise_breakdown
     - 15
     - 863
     - 436
     - 9
   * - comparator (30 samples) and comparator_extracted
     - 31
     - 311
     - 228
     - 5
   * - flow, logic, layout_measures
     - 7
     - 235
     - 189
     - 4
   * - planted faults (seven reruns)
     - 11
     - 1550
     - 345
     - 8
   * - other work of the IP's sign-off (extraction, LVS, the lock, reports)
     -
     -
     - 77
     - 2
   * - drawn blocks' own sign-offs (four)
     - 4
     -
     - 98
     - 3
   * - build, tests and the capital-path cal run
     - 3
     -
     - 46
     - 2
   * - total of the present parts
     -
     - 11820
     - 4458
     - 96
   * - bias_dac and cal_ref drawn and extracted, with their sign-offs
     -
     -
     -
     - 12
   * - the IP assembled, its DRC and LVS
     -
     -
     -
     - 12
   * - low-gain mode (lna bench in both modes, mode toggle row)
     -
     -
     -
     - 10
   * - ESD-aware input (large-signal comparison at tt, discharge bench,
       fault)
     -
     -
     -
     - 10
   * - reserve
     -
     -
     -
     - 10
   * - total of the shares
     -
     -
     -
     - 150

Every present share is met in R5. A clean-clone `.ci/run` of commit
bef8d6c on eight cores took 17 min 48 s of wall time and 96.9 CPU-minutes,
with all seven faults rerun, because eight jobs at a time on one machine run
each job about a third slower than two. On such a machine the cal bench
took 1515 s and the model bench 1490 s, over their two-core shares of 22
CPU-minutes each, while the sum stays inside 150. The shares of the parts not built yet
are estimates, to be checked against their first measured runs. The "IP's
sign-off" line is the difference between its step's CPU (4316 s) and the
sum of its benches and faults as printed, so it is approximate.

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
