.. ---------------------------------------------------------------------------
.. datasheet.rst       Ormeta dual-band LNA datasheet
.. ---------------------------------------------------------------------------

1 Ormeta dual-band LNA
======================

1.1 Description
---------------

Ormeta is a single-ended low-noise amplifier for the DECT (1.88 to 1.90 GHz)
and Bluetooth (2.40 to 2.4835 GHz) receiver of a radio on IHP SG13G2. Its core
is an inductively degenerated cascode of sg13_lv_nmos devices at 1.2 V with an
rppd load, and it drives the mixer's input, modelled as 150 fF. One input
match serves both bands. It is tuned to 2.44 GHz, and a cap_cmim gate-source
capacitor that an NMOS switch adds from the band pin moves it to 1.89 GHz. The
gate and source inductors, the package and the pad capacitance are lumped
parts outside the IP.

The bias is a cascoded NMOS mirror of the reference current with a 5-bit
binary current DAC. At power-up a replica of the input device, fed by a step
from a resistor string, is compared with a target from the same string, and
a SAR sets the code at which the replica's gain meets that resistor ratio.
The replica follows the core's gain law, so the core's gain holds across
process, supply, temperature and mismatch instead of drifting with the rppd
sheet resistance and the threshold. The SAR searches twice, the second time
with the step reversed and the target taps exchanged, and keeps the mean of
the two codes, so the offsets of the replica and of the comparator cancel.
It then powers the replica, the string and the comparator down and raises
done.

1.2 Block diagram
-----------------

The signal path and the calibration loop are shown below. The parts left of
the pad are the off-chip environment of the benches.

::

   50 ohm port - Lp 0.7 nH -+- Lg 6.2 nH (Q 10) - pad -+- Cdc -+- M1 gate     lna_core
                   Cp 140 fF+                      Cpad +      Rbias - vbias  M1 - M2 - R_L - vdd
                                                               band_switch    rf_out - mixer 150 fF
                                          M1 source - Ls 0.75 nH (Q 5) - vss
                                          gain_lo - M2's switched copies, to rf_out or to vdd via Rdump

   iref - bias_dac (mirror, 5-bit DAC) - vbias (Mb in lna_core), vcas, replica tails
   vdd - cal_ref string (one 12.5 uA current) - rcas, target, step, swap gates
          step -> replica pair (in lna_core) -> comparator <- target
          comparator - sar (two searches) - code[4:0], cal_en, swap, done

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - lna_core
     - M1, the cascode M2 with its two switched copies and their vcas
       switches for the low-gain mode, the rppd load R_L, the bias device
       Mb and the replica pair, whose fingers are interleaved among M1's
   * - band_switch
     - band capacitor (cap_cmim), NMOS switch with a gate resistor, rppd bleed
   * - input_bias
     - Cdc (cap_cmim DC block) and Rbias (rppd) from vbias to the gate
   * - bias_dac
     - cascoded NMOS mirror of iref, binary unit sinks and the replica tails
   * - cal_ref
     - resistor string that gives the replica's step and the target
   * - comparator
     - two-pair preamplifier, gain stage and StrongARM latch
   * - sar
     - SAR state machine (SystemVerilog), with kit buffer cells on its outputs

2 Pins
------

The top level (subcircuit ormeta) has the following pins. In the assembled
layout each pin is a TopMetal1 label at the left end of its strap (section
7).

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Description
   * - rf_in
     - input
     - RF input pad, after the package and the gate inductor
   * - rf_src
     - analog
     - source of M1, to the off-chip source inductor
   * - rf_out
     - output
     - cascode drain, to the mixer input
   * - band
     - input
     - 1 selects the DECT band (band capacitor in), 0 the Bluetooth band
   * - gain_lo
     - input
     - 1 selects the low-gain mode, about 10 dB lower, 0 the high-gain mode
       (section 4.3); a logic level on vdd, free to change at any time
       after done
   * - iref
     - input
     - reference current into the IP, 50 µA
   * - clk
     - input
     - calibration clock, 20 MHz
   * - rst_n
     - input
     - power-up reset, active low, released after the supplies settle
   * - done
     - output
     - high once the code is held and the calibration circuits are off
   * - vdd
     - supply
     - analog supply
   * - dvdd
     - supply
     - supply of the SAR and its buffers
   * - vss
     - ground
     - common ground and substrate

3 Operating conditions
----------------------

The conditions of the specification are given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd, dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - −40
     - 27
     - 85
     - °C
   * - iref
     -
     - 50
     -
     - µA
   * - clk
     -
     - 20
     -
     - MHz
   * - mixer input load
     -
     - 150
     -
     - fF

Every figure of this datasheet was simulated at the corners below. The first
four are those of the specification's limits, and slow_hot_bcs is added by the
project's sign-off configuration. The passives are the kit's resistor,
capacitor and HBT corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives
     - vdd, dvdd (V)
     - Temperature (°C)
   * - tt
     - tt
     - typical
     - 1.2
     - 27
   * - slow_cold
     - ss
     - wcs
     - 1.08
     - −40
   * - slow_hot
     - ss
     - wcs
     - 1.08
     - 85
   * - fast_hot
     - ff
     - bcs
     - 1.32
     - 85
   * - slow_hot_bcs
     - ss
     - bcs (HBT wcs)
     - 1.08
     - 85

4 Electrical characteristics
----------------------------

4.1 Figures over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each figure's lowest value over the five corners, its
value at tt and its highest value, with the specification's limit. Gain is the
voltage gain from the available voltage of the 50 Ω source to the mixer
input, and the band figures are the worst over each band at the code that the
whole circuit settled at in its own power-up transient. "Extracted" means
that every analog block was simulated from its own extracted netlist
(capacitance only), the blocks extracted one by one and joined by the SPICE
top level. The assembled IP's top-level wiring between the blocks is not in
these runs, and it makes S11 worse and lowers the gain. signoff's own
tables label these figures "on the schematic". Run R12 is described in
section 9.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 12 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - tone gain at 2.44 GHz, after calibration
     - 14.10
     - 14.39
     - 14.49
     - dB
     - ≥ 12
     - R12, extracted
   * - gain, DECT band, lowest
     - 14.90
     - 15.39
     - 15.60
     - dB
     - ≥ 12
     - R12, extracted
   * - gain, Bluetooth band, lowest
     - 13.89
     - 14.22
     - 14.29
     - dB
     - ≥ 12
     - R12, extracted
   * - S11 at 1.89 GHz
     - −11.9
     - −11.3
     - −10.4
     - dB
     - ≤ −8
     - R12, extracted
   * - S11 at 2.44 GHz
     - −13.6
     - −12.6
     - −11.7
     - dB
     - ≤ −8
     - R12, extracted
   * - NF, DECT band, highest
     - 2.06
     - 2.23
     - 2.84
     - dB
     - ≤ 4
     - R12, extracted
   * - NF, Bluetooth band, highest
     - 2.08
     - 2.34
     - 2.77
     - dB
     - ≤ 4
     - R12, extracted
   * - Rollett K, DECT band, lowest
     - 11.2
     - 12.8
     - 16.4
     - 
     - > 1
     - R12, extracted
   * - Rollett K, Bluetooth band, lowest
     - 9.2
     - 10.0
     - 12.2
     - 
     - > 1
     - R12, extracted
   * - K, 50 MHz to 30 GHz, DECT state
     - 2.19
     - 2.35
     - 2.76
     - 
     - ≥ 1
     - R12, extracted
   * - μ, 50 MHz to 30 GHz, DECT state
     - 1.051
     - 1.059
     - 1.068
     - 
     - ≥ 1
     - R12, extracted
   * - K, 50 MHz to 30 GHz, Bluetooth state
     - 2.78
     - 3.02
     - 3.51
     - 
     - ≥ 1
     - R12, extracted
   * - μ, 50 MHz to 30 GHz, Bluetooth state
     - 1.052
     - 1.060
     - 1.068
     - 
     - ≥ 1
     - R12, extracted
   * - headroom of M1 and M2, after calibration
     - 95
     - 106
     - 121
     - mV
     - ≥ 0
     - R12, extracted
   * - replica headroom, codes 0 to 31
     - 47
     - 113
     - 131
     - mV
     - ≥ 30
     - R12, extracted
   * - DAC step error, codes 0 to 31
     - 0.050
     - 0.064
     - 0.103
     - LSB
     - < 0.5 (project)
     - R12, extracted
   * - power after calibration, Bluetooth band
     - 
     - 4.74
     - 
     - mW
     - ≤ 11
     - R12, extracted
   * - IIP3 at 2.44 GHz
     - 
     - +3.4
     - 
     - dBm
     - ≥ −10 (stretch)
     - R12, extracted

The noise figure is at most 2.84 dB at every corner, so the 3 dB stretch of
the specification is met as well. The noise figures come from .noise at the
settled code, with the register outputs held by DC sources and the
calibration circuits off. ngspice has no periodic noise analysis, so noise
coupled from the running clock is not included.

4.2 Curves
~~~~~~~~~~

The curves below were written by the lna bench in run R4, at the settled code
of each corner, from 1.0 to 3.5 GHz in 50 MHz steps, with the package loss
set at the centre of the band state's own band. The shaded bars are the
bands and the black lines the specification's limits.

.. image:: plots/gain_nf_1g9.png
   :alt: gain and noise figure against frequency in the DECT state

.. image:: plots/gain_nf_2g4.png
   :alt: gain and noise figure against frequency in the Bluetooth state

.. image:: plots/s11.png
   :alt: S11 against frequency in both band states

4.3 Low-gain mode
~~~~~~~~~~~~~~~~~

With gain_lo high, the gain falls by about 10 dB for strong signals. The
cascode is drawn in three parts: a fixed part of 67.5 µm whose drain is
rf_out, and two copies of 232.5 µm, one draining to rf_out and one to vdd
through Rdump, of which exactly one is on. The cascode's width on M1's drain
is the same in both modes, so M1's drain voltage and current do not move,
and the input match is unchanged. The steering gates are taken from vcas
through transmission gates, with the copy that is off held at vss. Rdump is
R_L scaled to the copy's share of the width, so the copy to vdd sits at the
drain voltage that the copy to rf_out has in the high-gain mode. The SAR's
code is kept, and the mode needs no new calibration.

The table below gives the low-gain mode's figures at the settled code of
each corner, from the lna bench of run R12, with the blocks extracted one by
one and joined by the SPICE top level as in section 4.1. The assembled IP's
top-level wiring, which these runs leave out, makes its S11 worse.

.. list-table::
   :header-rows: 1
   :widths: 30 12 11 11 11 11 14

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - slow_hot_bcs
   * - step, DECT band (dB)
     - 10 ± 2
     - 9.64
     - 10.16
     - 9.58
     - 9.34
     - 9.40
   * - step, Bluetooth band (dB)
     - 10 ± 2
     - 9.75
     - 10.27
     - 9.72
     - 9.43
     - 9.50
   * - S11 at 1.89 GHz (dB)
     - ≤ −8
     - −11.7
     - −10.7
     - −11.0
     - −12.4
     - −12.4
   * - S11 at 2.44 GHz (dB)
     - ≤ −8
     - −12.6
     - −11.8
     - −12.6
     - −13.3
     - −13.8
   * - NF, DECT band, highest (dB)
     - printed
     - 6.60
     - 6.55
     - 7.65
     - 6.72
     - 6.85
   * - NF, Bluetooth band, highest (dB)
     - printed
     - 7.06
     - 6.81
     - 7.86
     - 7.33
     - 7.40
   * - M1's current, low-gain less high-gain (%)
     - within ±1
     - +0.37
     - +0.23
     - +0.45
     - +0.42
     - +0.43

The mode is selected by the gain_lo pin at any time after done. In the
whole circuit's power-up transient of the lna bench, gain_lo rises 2 ns
after the tone's window and the run goes on for 30 ns. The code on the
SAR's outputs does not move (row mode_code_held), and vcas dips by
135 to 197 mV through the charge of the steering gates. The settling of
M1's current and of the tone gain after a change is not measured yet, so a
receiver should not trust the gain of the first symbols after a change. In
the low-gain mode IIP3 does not rise: it lies 3.4 dB below the
high-gain IIP3 at tt (iip3 bench, R12), because M1's own third-order current
sets it in both modes (Design failures, section 1.28).

5 Calibration
-------------

5.1 Sequence
~~~~~~~~~~~~

When rst_n is released, the SAR raises cal_en, which powers the replica, the
string and the comparator, and runs its two searches on the 20 MHz clock. It
then holds the mean code, lowers cal_en and raises done. The whole circuit
reached done 38 cycles after the release of rst_n at every corner of R12,
against the limit of 40 cycles. The code is held until the next reset.

5.2 Code and gain against corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the settled code at each corner and the lowest gain in
the Bluetooth band after calibration and with the code held at 16, the code
of a fixed mirror. All figures are from R12, extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled code
     - Gain after calibration (dB)
     - Gain at code 16 (dB)
   * - tt
     - 14
     - 14.22
     - 14.52
   * - slow_cold
     - 8
     - 13.89
     - 15.28
   * - slow_hot
     - 13
     - 13.98
     - 14.41
   * - fast_hot
     - 18
     - 14.29
     - 14.03
   * - slow_hot_bcs
     - 21
     - 14.03
     - 13.45

After calibration the lowest gain lies within 0.50 dB of tt in the DECT band
and 0.33 dB in the Bluetooth band over the five corners, against the
specification's 1.5 dB. At code 16 the Bluetooth gain lies up to 1.07 dB
from its tt value over the five corners. The code moves from 8 to 21 over
the corners, inside the row's range of 3 to 28. The DECT band's spread
comes from the wcs passive corners, which the replica does not see (Design
failures, sections 1.21 and 1.31).

5.3 Gain against reference current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop sets the bias from the ratio of the string, not from the reference
current's value. The table below gives the settled code and the gain at
the Bluetooth band's centre at tt with iref at 40, 50 and 60 µA, from the
cal bench (R12, extracted).

.. list-table::
   :header-rows: 1

   * - iref (µA)
     - Settled code
     - Gain at 2.44 GHz (dB)
   * - 40
     - 19
     - 14.37
   * - 50
     - 14
     - 14.46
   * - 60
     - 10
     - 14.44

The gain stays within 0.09 dB of its value at 50 µA.

5.4 Mismatch
~~~~~~~~~~~~

The cal bench ran 30 fixed-seed mismatch samples at tt in R12, each a whole
calibration transient followed by the gain at both band centres at the
settled code and at code 16. The replica bench ran 30 samples outside CI for
the DAC's step error (R10). The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - settled code over 30 samples
     - 13 to 15
     - R12, extracted
   * - searches leaving the crossing unbracketed
     - none
     - R12, extracted
   * - trip of the two searches' mean bracket, point nearest balance
     - 0 to +0.02 mV
     - R12, extracted
   * - σ of the calibrated gain at 1.89 GHz
     - 0.104 dB
     - R12, extracted
   * - σ of the calibrated gain at 2.44 GHz
     - 0.101 dB
     - R12, extracted
   * - σ of the gain at code 16 at 1.89 GHz
     - 0.092 dB
     - R12, extracted
   * - σ of the gain at code 16 at 2.44 GHz
     - 0.088 dB
     - R12, extracted
   * - DAC's largest step error over codes 0 to 31
     - 0.077 to 0.392 LSB (σ 0.081)
     - R10, extracted

Under mismatch alone the calibrated gain spreads by about an eighth more
than the gain at code 16 of the same samples, because the mean of the two
searches' codes is rounded to a whole code of about 0.15 dB. Three σ of the
calibrated gain is 0.313 dB at 1.89 GHz and 0.302 dB at 2.44 GHz, well
inside the 1.5 dB of the specification and just over the project's 0.3 dB
goals, which stand in the pending list (Design failures, section 1.32).

The comparator bench strobes the schematic comparator through the kit's
sg13g2_buf_2 with the 190 fF of cmp_clk wiring that the assembled IP's
extraction gives, on the SAR's pattern of 50 ns high every 150 ns. Its
inputs are cal_ref's taps, fed from bias_dac's string current, and the
replica side held through 140 Ω at the replica outputs' common mode at the
balance code. A bench servo finds the trip with halving steps and then
crosses it both ways by 0.5 mV a strobe, and the offset is the middle of
that bracket. Its input-referred offset over fixed-seed samples in R11 is
given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Offset σ (mV)
     - Mean (mV)
     - Range (mV)
   * - tt
     - 30
     - 0.92
     - +0.33
     - −1.24 to +2.25
   * - slow_cold
     - 30
     - 0.76
     - +0.33
     - −1.25 to +2.25
   * - slow_hot
     - 30
     - 1.13
     - +0.38
     - −1.25 to +2.75
   * - fast_hot
     - 90
     - 1.25
     - +0.16
     - −2.75 to +2.75
   * - slow_hot_bcs
     - 30
     - 1.77
     - +0.57
     - −2.75 to +4.25

The specification's limit is 3 mV σ. CI holds the same bench to it with
30 samples at tt and 10 at each other corner, which gave 0.92 mV at tt and
0.67, 0.92, 1.17 and 1.57 mV at slow_cold, slow_hot, fast_hot and
slow_hot_bcs in R12.

The same run at 60 samples at each of the five corners (R6), on the design
before bias_dac and cal_ref were drawn, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples with an open search
     - Codes
     - Trip (mV)
     - σ calibrated, 1.89 / 2.44 GHz (dB)
     - σ at code 16, 1.89 / 2.44 GHz (dB)
   * - tt
     - none of 60
     - 13 to 15
     - 0 to +0.25
     - 0.101 / 0.097
     - 0.094 / 0.090
   * - slow_cold
     - none of 60
     - 7 to 9
     - 0 to +0.17
     - 0.132 / 0.128
     - 0.101 / 0.097
   * - slow_hot
     - none of 60
     - 12 to 15
     - 0 to +0.53
     - 0.114 / 0.109
     - 0.084 / 0.079
   * - fast_hot
     - none of 60
     - 16 to 19
     - −0.95 to 0
     - 0.106 / 0.101
     - 0.080 / 0.076
   * - slow_hot_bcs
     - 10 of 60
     - 20 to 24
     - 0 to +1.88
     - 0.132 / 0.127
     - 0.086 / 0.082

A search is open where it read one way only or ended at code 0 or 31. At
slow_hot_bcs ten samples run their first search from code 16 to code 31,
with the replica outputs' common mode up to 88 mV under the target taps',
where both preamplifier pairs are steered fully, and settle two or three
codes high (Design failures, section 1.25). The plot below draws the
calibrated gain of the model's 200 seeds (section 8.3) beside the 30
samples of R5, on the design before bias_dac and cal_ref were drawn.

.. image:: plots/cal_spread.png
   :alt: calibrated gain of the model's 200 seeds and of 30 transistor samples

6 Noise contributions
---------------------

The noise_breakdown bench of R4 split the output noise at each band centre
on the extracted core, at the settled code. The table below gives each
group's share of the output noise power and the fall of the noise figure if
that group alone were noiseless (its step). The Noise breakdown document
describes the method and the changes that the breakdown led to.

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
   * - R_L
     - 11.7
     - 0.54
     - 10.0
     - 0.46
   * - Lg loss
     - 9.6
     - 0.44
     - 11.5
     - 0.53
   * - M2
     - 4.3
     - 0.19
     - 6.7
     - 0.30
   * - band switch
     - 3.1
     - 0.14
     - 1.3
     - 0.06
   * - Ls loss
     - 1.4
     - 0.06
     - 1.1
     - 0.05
   * - Rbias
     - 0.4
     - 0.02
     - 0.7
     - 0.03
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

7 Layout
--------

Every analog block is drawn by a Magic Tcl script of its own from the kit's
device generators, with drawing procedures shared in layout/draw.tcl, and
every bench simulates the blocks' extracted netlists (capacitance only). Each
block passes DRC and LVS in its own configuration of run R12, where signoff
gives the areas of the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Matching and wiring
   * - lna_core
     - 35,991
     - M1, Mb and the replica's two sides in one row of 80 interleaved
       devices with a dummy finger at each end; the replica's loads and
       bridge in one common-centroid row; the replica's cascodes as 48
       fingers of 10 µm, ABBA; the cascode's fixed part and its two
       switched copies in 7.5 µm fingers beside them, with the vcas
       switches and the steering capacitors
   * - bias_dac
     - 54,722
     - Mreference and the binary unit sinks as 39 single-finger 4 µm units
       in common centroid with dummies at both ends, their cascodes in a
       second row in the same order; the tail sinks and their diode as
       106 fingers of 24 µm with the diode placed for the sinks' mean strap
       drop; a Metal3 and Metal4 source strap under the tail row and over
       the unit arrays, with the vss and tail ports in the middle of the
       tail row
   * - cal_ref
     - 6,002
     - the step's and the target's segments alternating in one row between
       dummy segments, the step's at both ends, so both centroids lie on
       the row's centre; the upper and level segments beside it
   * - comparator
     - 20,371
     - the four input devices of the two pairs in common centroid (order
       A1 A2 B1 B2 repeated and then mirrored) with dummy fingers at both
       ends, in fingers of 10 µm; the gain stage's pair in its own common
       centroid row (G1 G2 G1 G2 G2 G1 G2 G1) between dummies; the
       StrongARM and SR latches drawn as mirror images about the centre
       line, with the latch nodes loaded within 0.11 fF of each other and
       the gain stage's outputs within 0.74 fF; the four kick capacitors
       side by side above both stages' loads
   * - input_bias
     - 4,099
     - Cdc and Rbias with short, wide RF wiring
   * - band_switch
     - 828
     - Cband, the NMOS switch and the bleed resistor with short, wide
       RF wiring

Each block's own row is held at the five corners in R12: the DC block's
capacitance and Rbias's resistance, the band switch's added capacitance in
both states, the comparator's decisions at ±3 mV, the core's headroom at a
fixed bias, cal_ref's target-to-step ratio and bias_dac's DAC step error,
the last two with wire resistance extracted, and bias_dac's tail ratio at
codes 0, 16 and 31 within 1 % of the schematic's at tt. The project's own
measures of the LU.b tie distance, of the wide-metal spacing rules, of the
centroids of the interleaved and common-centroid devices and of the
resistance of cal_ref's links run on every drawn block (layout_measures
bench of R12).

The assembled IP is placed by layout/ormeta.tcl. The six blocks, the SAR's
kit buffers and the SAR's routed block from the stock flow stand in one
row. Every net has a TopMetal1 track in a channel above the row, and each
port is reached from its track by a TopMetal2 strap and a via stack. No
block uses TopMetal2, and the SAR's pins are placed on its top edge by the
flow, so the straps are straight lines that cross only on other layers.
Where a port has no free column above it, the stack moves along a short
Metal5 jog, or leaves the port on its own layer first (layout/landing.tcl).
Each pin of the IP is a TopMetal1 label on its track. The IP passes DRC and
LVS against spice/ormeta.spice with the routed SAR's gate-level netlist in
the kit's cells in place of its cosimulation model, in its own
configuration (signoff/ormeta_ip.toml), where its area is 600,280
µm² and its current from vdd in reset is 1.97 mA at tt (R12).

The pictures were rendered from the GDS of R12 with the kit's KLayout layer
properties, through `make plots`.

.. image:: plots/ormeta.png
   :alt: assembled IP

.. image:: plots/lna_core.png
   :alt: drawn lna_core

.. image:: plots/bias_dac.png
   :alt: drawn bias_dac

.. image:: plots/cal_ref.png
   :alt: drawn cal_ref

.. image:: plots/comparator.png
   :alt: drawn comparator

.. image:: plots/input_bias.png
   :alt: drawn input_bias

.. image:: plots/band_switch.png
   :alt: drawn band_switch

8 Real-number model
-------------------

8.1 Equations
~~~~~~~~~~~~~

The real-number model is the SystemVerilog module ormeta_model
(model/ormeta_model.sv). It gives the gain and noise figure in each band, the
compression and the replica's gain against the 5-bit code, and the code that
the two searches settle at for a given comparator offset and set of device
errors. Its equations are listed in the following table, with gm one
finger's transconductance at the DAC current I(code).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Quantity
     - Equation
     - Parameters from
   * - DAC current
     - I = I0 + I1 · code
     - DAC return diode, codes 0 to 31
   * - finger gm (EKV)
     - gm = 2 i / (n Ut (1 + sqrt(1 + 4 i / Is))), i = k · I
     - probe copies of an M1 finger and a replica finger
   * - core gain per band
     - 1 / Av = a0 + a1 / gm
     - core gain at the band centre, codes 0 to 31
   * - noise figure per band
     - F − 1 = f0 + f1 / gm + f2 / gm²
     - core .noise at the band centre, codes 0 to 31
   * - IIP3 and 1 dB point
     - output figures quadratic in ln(I / I(16)), less the gain
     - transients at codes 4, 16 and 28
   * - replica gain
     - 1 / A = r0 + r1 / gm
     - replica output in both swap states, codes 0 to 31
   * - low-gain mode
     - G_lo = G − (s0 + s1 x), x = I_DAC(code) / I_DAC(16) − 1
     - low-gain gain at codes 0, 8, 16, 24 and 31, both bands
   * - search
     - first search below target while A (Vs + Vr) < T − Vc + Vt, second
       while A (Vs − Vr) ≤ T + Vc + Vt; code = (c1 + c2 + 1) / 2, rounded
       down
     - step Vs and target T from the same sweep; the comparator's offset
       Vc, which reverses with the search, and its shared trip Vt from the
       extracted comparator's block run

The comparator's two trips come from a block run of the extracted
comparator alone, with its four inputs at the held circuit's node voltages
and impedances at the code nearest balance, while the replica's difference
ramps through the target by ±8 mV over 32 strobes in each search state.
The block runs are made by the model bench at each corner on the whole
circuit with the drawn blocks extracted and the register outputs held, and
model/params.tcl fits the parameters with the least-squares procedures of
model/fit.tcl and writes them into ormeta_model_params.svh in the bench's
run folder. The compression transients use two tones of −24 dBm at 2.40 and
2.48 GHz for IIP3, then the lower tone alone in steps of −16, −12, −8 and
−4 dBm for the 1 dB point.

8.2 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model is compared with the extracted transistors over all 32 codes in
both bands at every corner, and at codes 0, 8, 16, 24 and 31 in the
low-gain mode. The table below gives the largest differences, the extracted
comparator's trips in the two search states from the model bench's block
run, the model's code with those trips and at zero comparator offset, and
the code that the whole circuit settled at in its own power-up transient
(R12).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error (dB)
     - Low-gain error (dB)
     - NF error (dB)
     - Trips (mV)
     - Model code
     - Model code, zero offset
     - Whole-circuit code
   * - tt
     - 0.061
     - 0.110
     - 0.010
     - −0.02 / −0.02
     - 13
     - 13
     - 14
   * - slow_cold
     - 0.177
     - 0.225
     - 0.007
     - −0.03 / −0.02
     - 8
     - 8
     - 8
   * - slow_hot
     - 0.241
     - 0.275
     - 0.007
     - +0.49 / −0.01
     - 14
     - 13
     - 13
   * - fast_hot
     - 0.030
     - 0.067
     - 0.005
     - −0.02 / −0.02
     - 17
     - 17
     - 18
   * - slow_hot_bcs
     - 0.146
     - 0.232
     - 0.004
     - +0.51 / −0.00
     - 22
     - 21
     - 21

The gain agrees within 0.25 dB at every corner, against the specification's
0.5 dB, and within 0.28 dB in the low-gain mode against the project's
0.5 dB. The comparator with its gain stage trips within 0.03 mV of balance
in both search states at tt, slow_cold and fast_hot, so the mean of the two
searches lies on a half code there and its rounding decides. With the
comparator's trips the model's code is the whole circuit's at slow_cold,
one code below it at tt and fast_hot and one above it at slow_hot and
slow_hot_bcs, and its calibrated gain lies within 0.18 dB of the
transistors' at their code in both bands (rows model_calgain_1g9 and
model_calgain_2g4, ±0.2 dB). The trips enter
the searches as an offset that reverses with the search and a trip that
both share. With the drawn comparator as it was before its latch was
balanced, the trips reached −1.75 and +1.87 mV at slow_hot and the model
settled one code below the whole circuit there (Design failures, section
1.22). The replica's gain law carries a 1/gm² term and the model draws the
DAC's sinks, both fitted or taken from the block runs of each corner.

The low-gain step is a line in x, the DAC current over its mid-code value
less one, fitted per band from the low-gain runs: at tt it is 9.54 dB at
1.89 GHz and 9.64 dB at 2.44 GHz at code 16, with slopes of −1.88 and
−1.79 dB per unit of x. Rdump loads the steered copy more than R_L loads
the fixed part, so the split of M1's RF current moves with the current.

At tt the model's compression transients put IIP3 at +1.7, +2.3 and
−1.7 dBm and the 1 dB point at −7.8, −10.7 and −13.1 dBm for codes 4, 16
and 28 (R12). The model meets each within 0.12 dB at tt and within 0.34 dB
at every corner. The output figures pass through the three codes, and what
is left is the difference between the model's gain at 2.44 GHz and the
transient's gain at 2.40 GHz.

8.3 Mismatch run
~~~~~~~~~~~~~~~~

The model's mismatch run draws 200 fixed seeds at tt. Each seed draws a
comparator offset at the specification's 3 mV σ and, per instance, ΔVT, Δμ,
ΔW and ΔL of M1, Mb, the replica's fingers, the replica's tail mirror and
the PMOS return mirror, and the rppd errors of the replica's loads and
bridge and of the string's target and step segments, from the kit's
mismatch parameters, about the comparator's trips from its block run. The
results are given in the following table (R12).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 200 seeds
     - Transistors, 30 samples (R12)
   * - calibrated gain, largest distance from typical
     - 0.42 dB
     - 0.31 dB at 3σ (1.89 GHz)
   * - gain at code 16, largest distance from typical
     - 0.30 dB
     - 0.28 dB at 3σ (1.89 GHz)
   * - σ of the settled code
     - 0.61
     - 0.43
   * - seeds at code 0 or 31
     - 0
     - none of the 30

The calibrated spread is 0.42 dB against the specification's 1.5 dB. The
model's code σ lies 40 % over the transistors', outside the project goal of
30 %, which stands in the pending list (Design failures, section 1.32). The model's comparator is linear, so it does not show the searches
that railed at slow_hot_bcs in the sweep of section 5.4, which run where the
preamplifier saturates.

8.4 Using the model
~~~~~~~~~~~~~~~~~~~

The model bench writes the parameter file of its corner into its run folder,
and model/typical holds the typical one (`make model-typical`). The model
compiles with Icarus Verilog against either folder, for example

::

    iverilog -g2012 -I model/typical -o model.vvp \
        model/ormeta_model.sv model/ormeta_model_run.sv
    vvp -n model.vvp

ormeta_model_run writes the code sweep (model_sweep_model.txt) and the
seeds (model_seeds.csv) into the folder it runs in. The module
ormeta_comparator_model wraps the loop's comparator for a testbench of the
SAR. It decides at each rising cmp_clk, holds cmp until the next strobe,
and gives expected_code() for offsets set in comparator_offset_v and
replica_offset_v. place_balance(k) moves the target so that the loop
balances between codes k and k + 1.

9 Runs
------

Each figure of this datasheet names the run that made it. The runs are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 46 22 24

   * - Run
     - Command
     - Corners
     - Design
   * - R1
     - `signoff run signoff/ormeta.toml`, run by `.ci/run` on a clean clone
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs; 30 mismatch samples
       at tt
     - commit 4cfce3f
   * - R2
     - `signoff run` of signoff/lna_core.toml, comparator.toml,
       input_bias.toml and band_switch.toml, in the same run of `.ci/run`
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs
     - commit 4cfce3f
   * - R3
     - `make layout`
     -
     - commit 4cfce3f
   * - R5
     - `signoff run signoff/ormeta.toml`, run by `.ci/run` on a clean clone
       restricted to two cores
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs; 30 mismatch samples
       at tt
     - commit 05c061b
   * - R6
     - `make mismatch-corners`
     - 60 mismatch samples at each of tt, slow_cold, slow_hot, fast_hot and
       slow_hot_bcs
     - commit ecbcd65, whose circuits are those of 05c061b
   * - R7
     - `signoff run` of signoff/lna_core.toml, comparator.toml,
       input_bias.toml and band_switch.toml, in the same run of `.ci/run`
       as R5, and `make layout` on the same commit for the pictures
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs
     - commit 05c061b
   * - R4
     - `signoff run signoff/ormeta.toml`, run by `.ci/run` on a clean clone
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs; 30 mismatch samples
       at tt
     - commit 9e72533, before the kick capacitors, the tail mirror's hold
       amplifier, the 15-segment target and the drawn comparator,
       band_switch and input_bias
   * - R8
     - `signoff run signoff/ormeta.toml`, run by `.ci/run` on a clean clone
       on eight cores
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs; 30 mismatch samples
       at tt
     - commit 780f934
   * - R9
     - `signoff run` of signoff/lna_core.toml, comparator.toml,
       input_bias.toml, band_switch.toml, cal_ref.toml, bias_dac.toml and
       ormeta_ip.toml, in the same run of `.ci/run` as R8, and `make ip` and
       `make plots` of the pictures on commit d477905, whose circuits and
       layouts are those of R8
     - the five corners; bias_dac and the assembled IP at tt, slow_hot and
       fast_hot
     - commit 780f934
   * - R10
     - `make dac-mismatch`
     - 30 mismatch samples at tt
     - commit d477905, whose circuits are those of R8
   * - R11
     - `make comparator-mismatch`
     - 30 mismatch samples at tt, slow_cold, slow_hot and slow_hot_bcs, 90
       at fast_hot
     - commit 6fe5bc5, whose comparator schematic is the one described here
   * - R12
     - `.ci/run` on a clean clone on eight cores: `signoff run` of
       signoff/ormeta.toml, of every drawn block's configuration and of
       ormeta_ip.toml, with `make ip`
     - tt, slow_cold, slow_hot, fast_hot, slow_hot_bcs; 30 mismatch samples
       of the cal bench at tt; the comparator bench with 30 samples at tt and
       10 at the other corners; bias_dac and the assembled IP at tt,
       slow_hot and fast_hot
     - commit 2ec739c

R12, R10 and R11 are the runs whose figures the README gives, and R6 its
mismatch sweep, on the design before bias_dac and cal_ref were drawn. R10
ran on the design before the comparator's gain stage, whose DAC and replica
it does not change. R1 to R9 made the figures of earlier issues of this
datasheet and are kept for the sections that still cite them. The curves of section 4.2 and the noise
breakdown of section 6 are from R4 and were not remade. The spread plot of
section 5.4 is from R5 and was not remade. The pictures of section 7 are
from R12.

The plots of this datasheet are written into doc/plots by tools/plots.py and
tools/core_picture.py through `make plots`. After a whole `signoff run
signoff/ormeta.toml`, `make plots` alone reads its folder
build/signoff/ormeta and writes every plot, the spread of the calibrated gain
included, and `make layout` followed by
`make plots PLOTS="core band_switch input_bias comparator cal_ref bias_dac
ormeta"` draws the pictures of the drawn blocks and of the assembled IP. LNA_RUN, CAL_RUN and MODEL_RUN name another
run for the curves, the mismatch samples and the model.
