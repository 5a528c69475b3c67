# Ormeta

Ormeta is a single-ended low-noise amplifier for the DECT (1.88 to 1.90 GHz)
and Bluetooth (2.40 to 2.4835 GHz) receiver of a radio on IHP SG13G2. One
input match serves both bands, and a switched gate-source capacitor moves it
from 2.44 GHz to 1.89 GHz. At power-up a replica of the input device, fed by
a step from a resistor string, is compared with a target from the same
string, and a 5-bit SAR sets the bias code at which the replica's gain meets
that resistor ratio. The SAR searches twice, the second time with the step
reversed and the target taps exchanged, and keeps the mean of the two codes,
so the replica's and the comparator's offsets cancel. It then powers the
replica, the string and the comparator down. A gain_lo pin selects a gain
about 10 dB lower for strong signals by steering part of the cascode's
current to vdd, with M1, its current and the input match unchanged and the
code kept.

```
 50 ohm port - Lp 0.7 nH -+- Lg 6.2 nH (Q 10) - pad -+- Cdc -+- M1 gate      lna_core
                 Cp 140 fF+                      Cpad +      Rbias - vbias  M1 - M2 - R_L - vdd
                                                             band_switch    rf_out - mixer 150 fF
                                        M1 source - Ls 0.75 nH (Q 5) - vss
                                        gain_lo - M2's switched copies, to rf_out or to vdd via Rdump

 iref - bias_dac (mirror, 5-bit DAC) - vbias (Mb in lna_core), vcas, replica tails
 vdd - cal_ref string (one 12.5 uA current) - rcas, target, step, swap gates
        step -> replica pair (in lna_core) -> comparator <- target
        comparator - sar (two searches) - code[4:0], cal_en, swap, done
```

## Results

The figures below are from `signoff run signoff/ormeta.toml`, run by
`.ci/run` on a clean clone of commit 2ec739c on the eight cores of this
machine (run R12 of the datasheet), read from the run's values.csv and bench
logs. The whole `.ci/run` took 39 min 53 s and 197.9 CPU-minutes by
`tools/cpu_time.tcl`, over the 150 CPU-minute budget (the CI cost document in
doc gives every bench's share). Every analog block is drawn and every bench
simulates its extracted netlist (capacitance only), each block extracted on
its own and joined by the SPICE top level. The assembled IP's top-level
wiring is left out of these runs, and it makes S11 worse and lowers the
gain. The calibrated rows hold the code that the whole circuit settled at
in its own power-up transient at that corner, and the low-gain rows hold
that code with gain_lo high. In the same run the lock compared equal, each
drawn block's own configuration and the assembled IP's
(signoff/ormeta_ip.toml) ended in SIGNOFF PASS, and seven of the eight
planted faults were caught. The IP's configuration ended in SIGNOFF FAIL
for one item alone: a pending row of the lna bench's CPU goal, which the
run met (147.3 s against 150 s). Other runs of the same circuits miss that
goal (207.3 s in the CI run of 892174f), so it stands in signoff/pending
with every other item that failed.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Tone gain at 2.44 GHz, after calibration (dB) | ≥ 12 | 14.39 | 14.10 | 14.17 | 14.49 | 14.20 |
| Settled code | 3 to 28 | 14 | 8 | 13 | 18 | 21 |
| Cycles from reset release to done | ≤ 40 | 38 | 38 | 38 | 38 | 38 |
| Comparator trip at the loop voltages, both searches (mV) | −1 to +1 | +0.36 | −0.19 | +0.59 | +0.47 | +0.60 |
| Trip bracket of the strobes, point nearest balance (mV) | −1 to +1 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| S11 at 1.89 GHz (dB) | ≤ −8 | −11.3 | −10.4 | −10.7 | −11.9 | −11.8 |
| S11 at 2.44 GHz (dB) | ≤ −8 | −12.6 | −11.7 | −12.3 | −13.3 | −13.6 |
| Gain, DECT band, lowest (dB) | ≥ 12 | 15.39 | 14.91 | 14.90 | 15.60 | 15.26 |
| Gain, Bluetooth band, lowest (dB) | ≥ 12 | 14.22 | 13.89 | 13.98 | 14.29 | 14.03 |
| NF, DECT band, highest (dB) | ≤ 4 | 2.23 | 2.06 | 2.84 | 2.38 | 2.46 |
| NF, Bluetooth band, highest (dB) | ≤ 4 | 2.34 | 2.08 | 2.77 | 2.57 | 2.59 |
| Rollett K, DECT band, lowest | > 1 | 12.8 | 16.4 | 13.0 | 11.2 | 11.5 |
| Rollett K, Bluetooth band, lowest | > 1 | 10.0 | 12.2 | 9.6 | 9.2 | 9.3 |
| K, 50 MHz to 30 GHz, DECT state | ≥ 1 | 2.35 | 2.76 | 2.19 | 2.32 | 2.28 |
| μ, 50 MHz to 30 GHz, DECT state | ≥ 1 | 1.059 | 1.051 | 1.055 | 1.068 | 1.066 |
| K, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 3.02 | 3.51 | 2.78 | 2.96 | 2.94 |
| μ, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 1.060 | 1.052 | 1.055 | 1.068 | 1.067 |
| Headroom of M1 and M2 (mV) | ≥ 0 | 106 | 97 | 95 | 121 | 98 |
| Replica headroom, codes 0 to 31 (mV) | ≥ 30 | 113 | 63 | 58 | 131 | 47 |
| DAC step error, codes 0 to 31 (LSB) | < 0.5 | 0.064 | 0.081 | 0.103 | 0.050 | 0.103 |
| Low-gain step, DECT band (dB) | 10 ± 2 | 9.64 | 10.16 | 9.58 | 9.34 | 9.40 |
| Low-gain step, Bluetooth band (dB) | 10 ± 2 | 9.75 | 10.27 | 9.72 | 9.43 | 9.50 |
| S11 in low-gain mode at 1.89 GHz (dB) | ≤ −8 | −11.7 | −10.7 | −11.0 | −12.4 | −12.4 |
| S11 in low-gain mode at 2.44 GHz (dB) | ≤ −8 | −12.6 | −11.8 | −12.6 | −13.3 | −13.8 |
| M1's current, low-gain less high-gain (%) | within ±1 | +0.37 | +0.23 | +0.45 | +0.42 | +0.43 |
| NF in low-gain mode, DECT band, highest (dB) | printed | 6.60 | 6.55 | 7.65 | 6.72 | 6.85 |
| NF in low-gain mode, Bluetooth band, highest (dB) | printed | 7.06 | 6.81 | 7.86 | 7.33 | 7.40 |

The low-gain mode keeps M1's current within 0.5 % and S11 under −10.7 dB at
every corner, and lowers the gain by 9.34 to 10.27 dB. Its IIP3 does not
rise: at tt it is −0.04 dBm against +3.39 dBm in the high-gain mode, 3.4 dB
lower where the specification's next product asks for 8 dB higher, because
M1's own third-order current sets IIP3 in both modes (signoff/pending,
Design failures 1.28). The power-up transient raises gain_lo after done with
the tone's window closed; the code on the drivers does not move, and vcas
dips by 135 to 197 mV, whose settling is not measured yet. NF in the
low-gain mode is 6.55 to 7.86 dB.

Each drawn block passes DRC and LVS in its own configuration: lna_core
35,991 µm², bias_dac 54,722 µm², comparator 20,371 µm², cal_ref 6,002 µm²,
input_bias 4,099 µm² and band_switch 828 µm². bias_dac's and cal_ref's own
configurations extract them with wire resistance and hold the tail ratio at
codes 0, 16 and 31 within 1 % of the schematic's and the target-to-step
ratio. The assembled IP (layout/ormeta.tcl) places the six blocks, the SAR's
kit buffers and its routed block from the stock flow in one row and straps
them on TopMetal1 and TopMetal2. It passes DRC and LVS against
spice/ormeta.spice with the SAR in the kit's cells (2680 devices), its area
is 600,280 µm², and in reset it draws 1.89 to 2.23 mA from vdd at tt,
slow_hot and fast_hot.

Power after calibration is 4.74 mW at tt (limit 11 mW). The calibrated
gain, lowest over each band, lies within 0.50 dB of tt in the DECT band and
0.33 dB in the Bluetooth band over the five corners, so the 0.5 dB tracking
goals are met, by 0.001 dB in the DECT band, and both 0.3 dB goals are not
(0.43 and 0.28 dB before the drawn bias_dac and the low-gain mode; Design
failures 1.31). The loop action runs on the cal bench: with iref at 40 and
60 µA the code moves to 19 and 10 and the gain at 2.44 GHz stays within
0.09 dB of its 50 µA value. Over 30 fixed-seed samples at tt the code
settles at 13 to 15, every search brackets the crossing with the mean trip
at balance, and the calibrated gain's σ is 0.104 dB at 1.89 GHz and
0.101 dB at 2.44 GHz, so 3σ is 0.313 and 0.302 dB, over the 0.3 dB goals
(signoff/pending, Design failures 1.32).
Over 30 samples the DAC's largest step error is 0.077 to 0.392 LSB (`make
dac-mismatch`, run R10 of the datasheet). IIP3 at tt is +3.39 dBm.

The comparator is a two-pair preamplifier, a gain stage and a StrongARM
latch. Strobed through the kit buffer that drives cmp_clk in the IP, with
the IP's clock wiring, and held at the replica's balance common mode, its
schematic's offset σ is 0.92 mV over 30 samples at tt and 0.67 to 1.57 mV
over 10 samples at each other corner in the same run. Over 30 samples at
four corners and 90 at fast_hot (`make comparator-mismatch`, run R11 of the
datasheet) it is 0.76 to 1.77 mV, the largest at slow_hot_bcs, and 1.25 mV
at fast_hot.

The fixed-seed mismatch sweep of `make mismatch-corners` ran at commit
ecbcd65, whose circuits are those of 05c061b, before bias_dac and cal_ref
were drawn, and has not been run again. It found every sample at tt,
slow_cold, slow_hot and fast_hot bracketing the replica's crossing in both
searches, and 10 of 60 samples at slow_hot_bcs running their first search
to code 31 and settling two or three codes high (signoff/pending). The
crossings outside the sign-off corners were run on an earlier design and
have not been run again (Crossings document).

The real-number model is fitted at each corner by the model bench of the
same run, from block runs of the whole circuit with the drawn blocks
extracted and the code held, including low-gain runs at five codes and a
block run of the extracted comparator alone at the loop's node voltages for
its trip in each search state. It is compared with those runs over codes 0
to 31 in both bands and in both gain modes, and with the code that the
whole circuit settled at in the bench's own calibration transient.

| Model figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Model code, no comparator offset, less settled code | −1 to +1 | −1 | 0 | 0 | −1 | 0 |
| Model calibrated gain error, 1.89 GHz (dB) | ±0.2 | −0.176 | −0.046 | +0.070 | −0.133 | +0.104 |
| Model calibrated gain error, 2.44 GHz (dB) | ±0.2 | −0.168 | −0.050 | +0.065 | −0.125 | +0.099 |
| Model gain error over codes 0 to 31 (dB) | ≤ 0.5 | 0.061 | 0.177 | 0.241 | 0.030 | 0.146 |
| Model gain error in low-gain mode, five codes (dB) | ≤ 0.5 | 0.110 | 0.225 | 0.275 | 0.067 | 0.232 |
| Model code with the comparator's trips | | 13 | 8 | 14 | 17 | 22 |

Over the model's 200 fixed seeds at tt the calibrated gain stays within
0.42 dB of typical (limit 1.5 dB), and the code's σ is 0.61 against 0.43
over the cal bench's 30 transistor samples, 40 % apart against the
project's 30 % goal (signoff/pending). No seed reaches code 0 or 31.
The SAR's testbench ran its searches against the model's comparator, the
mode change after done and the reset test with no failure and no unknown
output. The stock flow routed the SAR with no violation and left 0.857 ns of
slack at the slow corner and 0.210 ns at the fast corner. Seven of the eight
planted faults are caught. The eighth leaves the comparator's kick
capacitors off, which the gain stage has made harmless to the loop's trip,
and it stands in signoff/pending. What is not met or not built yet is listed in
signoff/pending, which CI prints.

## Set-up

The project needs these tools on the machine: ngspice 45 with OSDI and
d_cosim, xschem, Icarus Verilog 13, Tcl 8.6 with tcllib, GNU make, Magic 8.3,
Python with the klayout module (named by `PYTHON_EXE`; `.ci/run` installs it
from PyPI into a virtual environment where it is missing), the IHP SG13G2 kit
under `PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off.
Only a `signoff run` that ends in SIGNOFF PASS is signed off.

The main job builds the netlists, the SAR and the drawn core, powers the
whole circuit up, calibrates it at the typical corner and prints its figures:

    make main

The tests of the measurement procedures:

    make test

`.ci/run` installs what is missing, builds everything, runs the tests,
assembles the IP (`make ip`, which runs the stock flow for the SAR's routed
block), runs the calibration bench once from a clone whose path holds
capitals, runs the whole `signoff run` of each drawn block
(signoff/lna_core.toml, band_switch.toml, input_bias.toml, comparator.toml,
cal_ref.toml and bias_dac.toml), of the assembled IP (ormeta_ip.toml) and of
the IP's figures (ormeta.toml), and prints signoff/pending. It runs as many jobs at a
time as `nproc` gives, times every step with GNU time, and ends with
`tools/cpu_time.tcl`, which prints the CPU of every bench and fault rerun
and of every step, and their sum.

The SAR goes from RTL to a routed block through the stock OpenROAD flow for
ihp-sg13g2, OpenROAD-flow-scripts under `FLOW_HOME` (with Yosys, whose
read_slang is built in, OpenROAD and KLayout), and is timed at the slow and
fast Liberty corners; every output stays under build/flow:

    make flow

The SAR's testbench runs the model with typical parameters, which the model
bench writes at tt. After a change to the circuits they are made anew and
copied into model/typical by

    make model-typical

The crossings of the corner ranges that the sign-off leaves out run outside
CI, once, with `make crossings`, and the Crossings document in doc records
them. The calibration's fixed-seed mismatch run with 60 samples at each of
the five corners also runs outside CI, once, and writes its table into
build/mismatch/table.txt:

    make mismatch-corners

The DAC's step error over 30 fixed-seed mismatch samples at tt, from the
replica bench, runs outside CI as well, since each sample takes over a
minute:

    make dac-mismatch

The comparator's offset over 30 fixed-seed mismatch samples at tt,
slow_cold, slow_hot and slow_hot_bcs and 90 at fast_hot, where CI runs 30 at
tt and 10 at the others, is written into build/comparator_mismatch/summary.txt
by

    make comparator-mismatch

The assembled IP's layout (build/layout/ormeta.gds) and its LVS netlist
(build/ip/ormeta.spice) are made by

    make ip

The datasheet's plots are written into doc/plots from a run folder, by
default that of the whole `signoff run` of signoff/ormeta.toml:

    make layout
    make plots RUN=build/signoff/ormeta

Where no Python on the machine has matplotlib, the plots target installs it
from PyPI into a virtual environment under build/. The picture of the drawn
core is rendered with the klayout module of `PYTHON_EXE`.

## Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| xschem | leaf schematics, and the scripts that type out the regular ones |
| spice | top level, SAR cosimulation wrapper and package model |
| rtl | the SAR |
| model | the real-number model, its parameter writer and fits, the typical parameters for the SAR's testbench |
| flow | the SAR's stock-flow settings, constraints, script and timing script |
| layout | the Magic scripts that draw every analog block from the kit's device generators and assemble the IP, their shared drawing procedures, and the project's own rule, centroid and link measures |
| benches | ngspice decks and Tcl command benches |
| meas | Tcl measurement procedures |
| tests | tcltest cases, with cases/ and fixtures/ for inputs |
| tools | CPU time report of CI, the crossings' configuration, the mismatch sweep's table, the assembled IP's LVS netlist, the datasheet's plots |
| signoff | configuration, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, noise breakdown, crossings, CI cost and shares |
