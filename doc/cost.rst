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

The table below gives the CPU of each bench in run R12 of the datasheet, a
clean-clone `.ci/run` of commit 2ec739c on eight cores, which took 39 min
53 s of wall time and 197.9 CPU-minutes in all, beside run R8 of commit
780f934 on the same eight cores (172.1 CPU-minutes). A command bench's
figure is the CPU of its ngspice runs; a deck's is its wall time on one
core, which is close to its CPU. Eight jobs at a time run each job about a
third slower than two (a clean-clone run of commit bef8d6c took 96.9
CPU-minutes on eight cores against 74.3 on two for commit 05c061b). Since
R8 the comparator has a gain stage (the extracted blocks hold 764 MOS
instances: lna_core 326, bias_dac 249, comparator 144, band_switch 24 and
cal_ref 21), and the comparator bench strobes it at the IP's levels with 30
samples at tt and 10 at each other corner.

.. list-table::
   :header-rows: 1
   :widths: 46 10 14 14

   * - Bench or step
     - Runs
     - R8 (s)
     - R12 (s)
   * - cal (5 corners, 30 samples at tt)
     - 35
     - 2292
     - 2486
   * - loop action, cal_iref40 and cal_iref60
     - 2
     - 121
     - 118
   * - model
     - 5
     - 2071
     - 2319
   * - comparator_loop
     - 5
     - 687
     - 771
   * - lna (both gain modes)
     - 5
     - 753
     - 787
   * - iip3 (both gain modes)
     - 1
     - 458
     - 462
   * - tail_hold, replica, noise_breakdown
     - 15
     - 1231
     - 935
   * - comparator and comparator_extracted
     - 71
     - 274
     - 1087
   * - flow, logic, layout_measures
     - 7
     - 417
     - 360
   * - planted faults (eight reruns)
     - 12
     - 1080
     - 1159
   * - drawn blocks' own benches (six)
     - 28
     - 903
     - 983
   * - assembled IP's reset bench (three corners)
     - 3
     - 360
     - 449
   * - sum of the benches
     -
     - 10647
     - 11916

R8's comparator bench ran 31 decks of an ideal strobe on the schematic at tt.
The same hour as R12, the cal bench at tt run alone took 72.7 s on this
design and 83.9 s on the design before the gain stage, and the lna bench
146.0 s and 144.9 s, so the rise of the whole-circuit benches since R8 is
the machine's, not the comparator's. An earlier clean-clone run of commit
2e56094, whose circuits are those of R12, summed 246.1 CPU-minutes on the
same machine.

The steps of `.ci/run`, each timed by GNU time, are given in the following
table for R12, with their sum.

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
     - 482
     - 483
   * - build
     - 8
     - 8
   * - cal_ref
     - 44
     - 43
   * - comparator
     - 66
     - 66
   * - input_bias
     - 15
     - 14
   * - ip
     - 159
     - 175
   * - lna_core
     - 22
     - 22
   * - ormeta
     - 1741
     - 10705
   * - ormeta_ip
     - 260
     - 264
   * - path_check
     - 76
     - 76
   * - tests
     - 4
     - 3
   * - sum
     -
     - 11875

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
  kick capacitors at fast_hot (cal_trip_residual_fast_hot, which it no
  longer fails).
- The comparator bench finds the trip with a bench servo, 13 strobes, where
  a ramp up and down by 0.5 mV over ±12 mV took 96. It holds bias_dac's
  comparator current and string gate voltage at their operating point,
  which took about two fifths off each run and moved the trip by 0.12 mV
  at fast_hot, and it finds the replica's balance on the schematics of the
  replica and its bias, a DC sweep of 4 s against 16 s extracted.

The cal bench's mismatch run at slow_hot with 30 samples, which the budget
would allow, was not added to CI. The recorded sweep of the datasheet runs
60 samples at every corner outside CI instead.

1.3 Against the budget
----------------------

R12 is over the 150 CPU-minutes on eight cores, by 48 CPU-minutes. By the
ratio of 1.30 between eight-core and two-core runs a two-core run would sum
about 152 CPU-minutes, an estimate that no two-core run of this commit has
checked. The comparator bench's 70 samples take 1063 s, 13 CPU-minutes more
than the ideal-strobe deck at tt alone. Its samples at the four other
corners were held at 10 a corner for the budget; `make comparator-mismatch`
runs 30 at each corner and 90 at fast_hot outside CI. The lna bench at tt
took 147.3 CPU-s in R12 against its 150 s goal, 173.2 s in the run of
2e56094, 167.4 s in a clean-clone run of 892174f on the same eight cores
and 207.3 s in the CI run of 892174f, whose `.ci/run` summed 246.4
CPU-minutes. Its power-up transient alone, the deck powerup.sp of that
clean-clone run's tt folder rerun with one other ngspice run beside it, took
99.8 CPU-s, so the goal holds only on a machine with little load and stands
in signoff/pending.

The next levers, in the order of what they save:

- The low-gain mode's small-signal decks at the band centres only, where the
  step and S11 rows read them, instead of over both bands.
- bias_dac's tail sinks and diode in wider fingers of one width (106 of its
  249 extracted MOS instances), whose ratio holds only while both sides
  share a finger width (Design failures, section 1.30).
- The tail_hold and replica decks, which simulate the whole bias_dac at five
  corners, at fewer codes.
- The kick capacitor fault, which reruns the cal bench at fast_hot and is no
  longer caught.
- A two-core machine for the check of this budget, since eight jobs at a
  time inflate every figure.
