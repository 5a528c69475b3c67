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
