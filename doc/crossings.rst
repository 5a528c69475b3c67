.. ---------------------------------------------------------------------------
.. crossings.rst       Corner crossings run outside CI
.. ---------------------------------------------------------------------------

1 Crossings
===========

The runs of this document were made on commit 9e72533, before the kick
capacitors, the tail mirror's hold amplifier, the 15-segment target and the
drawn comparator, band_switch and input_bias. They have not been run again
on the present design, so the crossings are open for it.

The sign-off runs Ormeta at five corners. The specification's ranges of
process, supply, temperature and passives also allow crossings that none of
those corners covers, and each of them was run once outside CI with the
whole-circuit, calibration and replica benches, on the extracted lna_core and
the schematics of the other blocks. ss devices with bcs passives at 1.08 V
and 85 °C, which failed in the first cut, is the fifth corner of the sign-off
(slow_hot_bcs) and is not repeated here.

1.1 Method
----------

Every figure below was printed by one run of

::

    make crossings

which writes build/crossings/crossings.toml (the models configuration with
the four crossing corners added, from tools/crossings.tcl) and runs

::

    signoff sim build/crossings/crossings.toml lna cal replica \
      --corner fast_cold,fast_hot_low,fast_wcs_cold,slow_high_cold --samples 0

The crossings are defined in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd, dvdd (V)
     - Temperature (°C)
     - res, cap, hbt
   * - fast_cold
     - ff
     - 1.32
     - −40
     - bcs
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - fast_wcs_cold
     - ff
     - 1.32
     - −40
     - wcs
   * - slow_high_cold
     - ss
     - 1.32
     - −40
     - wcs

1.2 Results
-----------

Every binding row of the specification and every project row holds at the
four crossings. The table gives the figures of the lna bench (whole circuit
on transistors, after calibration) and, for the calibrated gain at the band
centres, of the cal bench. The tt figures of the same benches are 15.62 dB
at 1.89 GHz and 14.83 dB at 2.44 GHz (cal bench at tt, same commit).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_cold
     - fast_hot_low
     - fast_wcs_cold
     - slow_high_cold
   * - Settled code
     - 3 to 28
     - 14
     - 20
     - 10
     - 9
   * - Tone gain at 2.44 GHz (dB)
     - ≥ 12
     - 14.66
     - 14.65
     - 14.85
     - 14.89
   * - S11 at 1.89 / 2.44 GHz (dB)
     - ≤ −8
     - −11.5 / −12.8
     - −11.6 / −13.5
     - −10.2 / −11.2
     - −10.3 / −11.7
   * - Gain, DECT / Bluetooth band, lowest (dB)
     - ≥ 12
     - 15.71 / 14.51
     - 15.61 / 14.52
     - 15.64 / 14.70
     - 15.61 / 14.74
   * - NF, DECT / Bluetooth band, highest (dB)
     - ≤ 4
     - 1.67 / 1.84
     - 2.34 / 2.44
     - 1.89 / 1.92
     - 1.90 / 1.92
   * - Lowest K in the bands
     - > 1
     - 12.6
     - 8.7
     - 12.3
     - 13.5
   * - Lowest K / μ, 50 MHz to 30 GHz
     - ≥ 1
     - 3.09 / 1.055
     - 2.19 / 1.059
     - 2.88 / 1.045
     - 3.26 / 1.044
   * - Headroom of M1 and M2 (mV)
     - ≥ 0
     - 104
     - 92
     - 96
     - 103
   * - Replica headroom at the last strobe (mV)
     - ≥ 0
     - 135
     - 65
     - 184
     - 179
   * - Replica headroom, codes 0 to 31 (mV)
     - ≥ 30
     - 99
     - 44
     - 136
     - 135
   * - Calibrated gain at 1.89 / 2.44 GHz (dB)
     - within 1.5 of tt
     - 15.76 / 14.74
     - 15.66 / 14.74
     - 15.70 / 14.96
     - 15.67 / 14.99
   * - Gain at code 16, 1.89 / 2.44 GHz (dB)
     - printed
     - 16.06 / 15.03
     - 15.17 / 14.27
     - 16.72 / 15.94
     - 16.88 / 16.17

The calibrated gain lies within 0.16 dB of tt at every crossing, where the
gain at code 16 moves by up to 1.34 dB.

1.3 Model bench at the crossings
--------------------------------

The model bench was added after the run above, and `make crossings` now
runs it with the other three. It was run once on its own at the four
crossings, at commit 3384279, by

::

    signoff sim build/crossings/crossings.toml model \
      --corner fast_cold,fast_hot_low,fast_wcs_cold,slow_high_cold --samples 0

The model's figures at each crossing are given in the following table, with
the whole circuit's settled code from section 1.2 beside its code.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_cold
     - fast_hot_low
     - fast_wcs_cold
     - slow_high_cold
   * - Gain error against the transistors, codes 0 to 31 (dB)
     - ≤ 0.5
     - 0.080
     - 0.145
     - 0.074
     - 0.038
   * - Noise figure error (dB)
     -
     - 0.005
     - 0.009
     - 0.006
     - 0.006
   * - Model code, no comparator offset
     -
     - 11
     - 14
     - 5
     - 7
   * - Whole-circuit code
     -
     - 14
     - 20
     - 10
     - 9
   * - Calibrated spread over 200 seeds (dB)
     - ≤ 1.5
     - 0.39
     - 0.38
     - 0.50
     - 0.44

The model agrees with the transistors within 0.15 dB at every crossing. As
at the sign-off corners, the whole circuit settles 2 to 6 codes above the
model's code, which takes no comparator offset.

1.4 Runs that did not finish
----------------------------

In a run of an earlier revision, made while a whole sign-off ran on the
same machine, the replica bench stopped at its 5 minute limit at fast_cold,
fast_wcs_cold and slow_high_cold. Run again alone it finished in under a
minute at each. In the run of the final design that gave the figures above,
every bench finished.
