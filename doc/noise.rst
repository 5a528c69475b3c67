.. ---------------------------------------------------------------------------
.. noise.rst           Noise breakdown of the input stage
.. ---------------------------------------------------------------------------

1 Noise breakdown
=================

The noise figure of Ormeta is set by the input network and the cascode core.
The noise_breakdown bench splits the output noise at each band centre into
the parts named below, so that each change to the input network can be
weighed against the 4 dB limit of the specification. Every figure in this
document comes from the schematic with estimated wire loads.

1.1 Method
----------

The bench runs the power-up calibration transient at the corner, holds the
settled code, and runs one ngspice .noise point at 1.89 GHz (band pin high)
and one at 2.44 GHz (band pin low) with a summary of every device's output
noise density. The source resistance is noiseless in the deck, so the noise
figure is referred to a 290 K source by adding 4kT₀R through the gain from
the EMF. The devices are gathered into groups by their names, and whatever
no group names is the rest, which holds the bias network, Cdc's series
resistance and the supply.

A group's share is its part of the whole output noise power, the source's
290 K noise included. A group's step is how far the noise figure would fall
if that group alone were noiseless, so the steps do not add up to the noise
figure.

The bench also drives an rppd resistor of Rbias's size from a current
source and compares its .noise output with 4kTR at the corner temperature.
The ratio was 0.991 at slow_hot and 0.993 at tt, so the r3_cmc model makes
thermal noise in .noise and the resistors are counted. A project row holds
this ratio between 0.9 and 1.1 at every corner.

The breakdown is printed by these commands, whose figures are named
GROUP_BAND_pct and GROUP_BAND_step_db.

::

    signoff sim signoff/ormeta.toml noise_breakdown --corner slow_hot
    signoff sim signoff/ormeta.toml noise_breakdown --corner tt

1.2 First cut
-------------

The first cut's input network had a 30 µm band switch driven straight from
the band pin, a 540 fF band capacitor, Cdc of 1.9 pF, Rbias of 10.4 kΩ and
Lg of 8 nH. The table below gives its breakdown at 1.89 GHz at slow_hot and
at 2.44 GHz at tt.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 1.89 GHz, slow_hot, share (%)
     - step (dB)
     - 2.44 GHz, tt, share (%)
     - step (dB)
   * - source, 290 K
     - 43.5
     -
     - 58.9
     -
   * - M1
     - 17.2
     - 0.82
     - 7.4
     - 0.34
   * - Lg loss
     - 10.0
     - 0.46
     - 14.4
     - 0.68
   * - Ls loss
     - 1.4
     - 0.06
     - 1.2
     - 0.05
   * - band switch
     - 12.9
     - 0.60
     - 1.6
     - 0.07
   * - Rbias
     - 0.7
     - 0.03
     - 1.6
     - 0.07
   * - R_L
     - 11.4
     - 0.53
     - 9.1
     - 0.41
   * - M2
     - 2.7
     - 0.12
     - 5.1
     - 0.23
   * - rest
     - 0.1
     - 0.00
     - 0.6
     - 0.03
   * - noise figure at the centre (dB)
     - 3.61
     -
     - 2.30
     -

The band switch was the largest excess. At slow_hot its on-resistance was
29 Ω in series with the band capacitor, which put 0.6 dB on the DECT band.
Lg's loss was the largest part at 2.44 GHz, and it grows with Lg because the
inductor's Q is fixed at 10. Cdc of 1.9 pF in series with the gate has
34 Ω of reactance at 2.44 GHz, which about 2.2 nH of Lg had to cancel, and it
also made the band capacitor larger, since the series Cdc flattens the ratio
between the two gate-source capacitances. That larger band capacitor raises M1's own noise
in the DECT band, which grows as (ωC/gm)².

1.3 Changes
-----------

The input network was changed as the breakdown pointed. The table below
lists each part before and after.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
     - Now
     - Reason
   * - band switch
     - 30 µm, 6 fingers
     - 120 µm, 24 fingers
     - 7 Ω on at slow_hot instead of 29 Ω
   * - band switch gate
     - band pin
     - through 10.4 kΩ rppd
     - the gate floats at RF, so the band driver's noise stays off the plate
   * - band capacitor
     - 15 × 24 µm, 540 fF
     - 15 × 21 µm, 470 fF
     - a larger Cdc needs less capacitance to move the match
   * - Cdc
     - 36 × 36 µm, 1.9 pF
     - 60 × 60 µm, 5.4 pF
     - less Lg, bottom plate (30 fF estimated) at the pad
   * - Rbias
     - 10.4 kΩ
     - 20.8 kΩ
     - half the noise current at the gate
   * - Lg
     - 8.0 nH
     - 6.2 nH
     - retuned for the larger Cdc, with 22% less loss

Rbias and Cdc now give the gate a time constant of about 130 ns, well
inside the 2 µs before the tone starts. No change to M1, M2 or R_L was needed.

The table below gives the breakdown after these changes, from the same
commands.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 1.89 GHz, slow_hot, share (%)
     - step (dB)
     - 2.44 GHz, tt, share (%)
     - step (dB)
   * - source, 290 K
     - 54.8
     -
     - 62.1
     -
   * - M1
     - 15.6
     - 0.74
     - 8.2
     - 0.37
   * - Lg loss
     - 9.8
     - 0.45
     - 11.8
     - 0.55
   * - Ls loss
     - 1.6
     - 0.07
     - 1.3
     - 0.06
   * - band switch
     - 3.3
     - 0.14
     - 1.4
     - 0.06
   * - Rbias
     - 0.5
     - 0.02
     - 0.7
     - 0.03
   * - R_L
     - 11.5
     - 0.53
     - 9.6
     - 0.44
   * - M2
     - 2.9
     - 0.13
     - 4.9
     - 0.22
   * - rest
     - 0.1
     - 0.00
     - 0.1
     - 0.01
   * - noise figure at the centre (dB)
     - 2.61
     -
     - 2.07
     -

M1, R_L and Lg's loss are now the three largest parts in both bands.

1.4 Figures at every corner
---------------------------

The lna bench gave the figures below at the settled code after the changes
(`signoff sim signoff/ormeta.toml lna --corner CORNER`). The noise figure and
gain are the worst over each band and S11 is read at the band centre.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF, DECT (dB)
     - NF, Bluetooth (dB)
     - S11, 1.89 GHz (dB)
     - S11, 2.44 GHz (dB)
     - gain, DECT (dB)
     - gain, Bluetooth (dB)
   * - tt
     - 2.16
     - 2.10
     - −10.8
     - −14.4
     - 15.90
     - 15.49
   * - slow_cold
     - 1.75
     - 1.63
     - −11.2
     - −14.3
     - 16.58
     - 16.26
   * - slow_hot
     - 2.62
     - 2.36
     - −10.7
     - −14.1
     - 15.93
     - 15.80
   * - fast_hot
     - 2.48
     - 2.50
     - −10.3
     - −14.5
     - 15.38
     - 14.87
   * - slow_hot_bcs
     - 2.25
     - 2.22
     - −11.3
     - −16.4
     - 16.40
     - 15.91

The highest noise figure is 2.62 dB, which leaves 1.38 dB of the 4 dB limit
for extraction and meets the 3 dB stretch on the schematic at every corner.
The input's real part fell with the switch's loss, to about 27 Ω at 1.89 GHz,
so S11 in the DECT band is now −10.3 dB at worst, 2.3 dB inside the limit. A
larger Ls would raise that real part.

1.5 Extracted core
------------------

Sections 1.2 to 1.4 were run on the schematic, before lna_core was drawn.
The table below is the same breakdown on the extracted core, with the final
calibration circuit, from the noise_breakdown bench of the sign-off run of
`.ci/run` on a clean clone (1.89 GHz at slow_hot, 2.44 GHz at tt).

.. list-table::
   :header-rows: 1

   * - Contributor
     - 1.89 GHz, slow_hot, share (%)
     - step (dB)
     - 2.44 GHz, tt, share (%)
     - step (dB)
   * - source at 290 K
     - 53.6
     -
     - 60.3
     -
   * - M1
     - 15.8
     - 0.74
     - 8.3
     - 0.38
   * - Lg loss
     - 9.6
     - 0.44
     - 11.5
     - 0.53
   * - Ls loss
     - 1.4
     - 0.06
     - 1.1
     - 0.05
   * - band switch
     - 3.1
     - 0.14
     - 1.3
     - 0.06
   * - Rbias
     - 0.4
     - 0.02
     - 0.7
     - 0.03
   * - R_L
     - 11.7
     - 0.54
     - 10.0
     - 0.46
   * - M2
     - 4.3
     - 0.19
     - 6.7
     - 0.30
   * - rest
     - 0.1
     - 0.01
     - 0.2
     - 0.01
   * - noise figure at the centre (dB)
     - 2.71
     -
     - 2.20
     -

The extracted core adds about 0.1 dB at each centre, mostly through M2,
whose share grows with the capacitance on d1. The highest noise figure over
the bands and the five corners is 2.72 dB (DECT band, slow_hot), which keeps
1.28 dB of the 4 dB limit and meets the 3 dB stretch.
