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
replica, the string and the comparator down.

```
 50 ohm port - Lp 0.7 nH -+- Lg 6.2 nH (Q 10) - pad -+- Cdc -+- M1 gate      lna_core (drawn)
                 Cp 140 fF+                      Cpad +      Rbias - vbias  M1 - M2 - R_L - vdd
                                                             band_switch    rf_out - mixer 150 fF
                                        M1 source - Ls 0.75 nH (Q 5) - vss

 iref - bias_dac (mirror, 5-bit DAC) - vbias (Mb in lna_core), vcas, replica tails
 vdd - cal_ref string (one 12.5 uA current) - rcas, target, step, swap gates
        step -> replica pair (in lna_core) -> comparator <- target
        comparator - sar (two searches) - code[4:0], cal_en, swap, done
```

## Results

The figures below are from `signoff run signoff/ormeta.toml`, run by
`.ci/run` on a clean clone of commit 4cfce3f, read from the run's
values.csv and bench logs. lna_core, the comparator, band_switch and
input_bias are drawn and every bench simulates their extracted netlists
(capacitance only); bias_dac and cal_ref are schematics with estimated wire
loads. The calibrated rows hold the code that the whole circuit settled at
in its own power-up transient at that corner. The commit that follows
4cfce3f shortens the comparator_loop bench from 24 to 16 strobes a search
state, so its trips in this README are of 24 strobes.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Tone gain at 2.44 GHz, after calibration (dB) | ≥ 12 | 14.57 | 14.33 | 14.55 | 14.70 | 14.61 |
| Settled code | 3 to 28 | 14 | 8 | 14 | 18 | 22 |
| Cycles from reset release to done | ≤ 40 | 38 | 38 | 38 | 38 | 38 |
| Comparator trip at the loop voltages, both searches (mV) | −1 to +1 | −0.22 | −0.04 | −0.47 | −0.43 | −0.11 |
| Trip bracket of the strobes, point nearest balance (mV) | −1 to +1 | 0 | 0 | 0 | 0 | +0.39 |
| S11 at 1.89 GHz (dB) | ≤ −8 | −10.9 | −10.1 | −10.5 | −11.5 | −11.6 |
| S11 at 2.44 GHz (dB) | ≤ −8 | −11.9 | −11.1 | −11.7 | −12.7 | −13.1 |
| Gain, DECT band, lowest (dB) | ≥ 12 | 15.55 | 15.11 | 15.29 | 15.77 | 15.63 |
| Gain, Bluetooth band, lowest (dB) | ≥ 12 | 14.43 | 14.14 | 14.42 | 14.52 | 14.45 |
| NF, DECT band, highest (dB) | ≤ 4 | 2.19 | 2.01 | 2.73 | 2.34 | 2.37 |
| NF, Bluetooth band, highest (dB) | ≤ 4 | 2.28 | 2.00 | 2.63 | 2.51 | 2.48 |
| Rollett K, DECT band, lowest | > 1 | 14.2 | 18.2 | 13.5 | 12.4 | 12.3 |
| Rollett K, Bluetooth band, lowest | > 1 | 10.9 | 13.2 | 9.8 | 10.0 | 9.8 |
| K, 50 MHz to 30 GHz, DECT state | ≥ 1 | 2.61 | 3.11 | 2.33 | 2.46 | 2.44 |
| μ, 50 MHz to 30 GHz, DECT state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| K, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 3.43 | 4.03 | 2.98 | 3.29 | 3.21 |
| μ, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| Headroom of M1 and M2 (mV) | ≥ 0 | 97 | 89 | 88 | 113 | 90 |
| Replica headroom, codes 0 to 31 (mV) | ≥ 30 | 99 | 45 | 46 | 130 | 43 |
| Tail ratio at code 16, over its design value | within 2 % of tt | 1.0133 | 1.0085 | 1.0076 | 1.0196 | 1.0079 |

The comparator trips at the replica's balance: 2 pF kick capacitors on its
preamplifier outputs keep the latch's kick off the target taps, where it had
moved the trip 4.7 mV (tt) to 8.8 mV (fast_hot) above balance. A hold
amplifier keeps the replica's tail mirror at the tails' level, so the tail
ratio holds within 0.8 % of tt at codes 0, 16 and 31 at every corner, where
it ranged from 0.74 to 1.23. Power after calibration is 4.67 mW at tt (limit
11 mW). The calibrated gain, lowest over each band, lies within 0.43 dB of tt
in the DECT band and 0.28 dB in the Bluetooth band over the five corners,
where the Bluetooth gain at the fixed code 16 moves by up to 0.81 dB over the
four locked corners. The 0.5 dB tracking goals are met, and the 0.3 dB goal
of the DECT band is not (signoff/pending). With iref at 40 and 60 µA the code
moves to 20 and 10 and the Bluetooth gain stays within 0.04 dB of its 50 µA
value. Over 30 fixed-seed mismatch samples at tt the code settles at 13 to 16
and the calibrated gain has σ of 0.116 dB at 1.89 GHz and 0.111 dB at
2.44 GHz, against 0.093 and 0.089 dB at code 16, so 3σ misses the 0.3 dB
goals (0.35 and 0.33 dB). The comparator's offset σ is 1.25 mV over 30
samples on the schematic, the extracted comparator's offset at tt is
−1.32 mV, and IIP3 at tt is +2.6 dBm. Each drawn block passes DRC and LVS in
its own configuration (lna_core 34,649 µm², comparator 21,429 µm²,
input_bias 4,099 µm², band_switch 828 µm²). The crossings outside the
sign-off corners were run on the design before these blocks were drawn and
have not been run again (Crossings document).

The real-number model is fitted at each corner by the model bench of the
same run, from block runs of the whole circuit with the drawn blocks
extracted and the code held, and is then compared with those runs over codes
0 to 31 in both bands and with the code that the whole circuit settled at in
the bench's own calibration transient. Its code is the replica's crossing of
the target with no comparator offset.

| Model figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Model code less settled code | −1 to +1 | 0 | 0 | −1 | 0 | −1 |
| Model calibrated gain error, 1.89 GHz (dB) | ±0.2 | +0.011 | −0.014 | −0.233 | +0.005 | −0.113 |
| Model calibrated gain error, 2.44 GHz (dB) | ±0.2 | +0.015 | −0.018 | −0.225 | +0.008 | −0.111 |
| Model gain error over codes 0 to 31 (dB) | ≤ 0.5 | 0.060 | 0.125 | 0.212 | 0.059 | 0.126 |
| Model code, no comparator offset |  | 14 | 8 | 13 | 18 | 21 |

At slow_hot the whole circuit settles one code above the model: the drawn
comparator's offset splits the two searches about the crossing and their
mean rounds up. The model's calibrated gain there is 0.23 dB below the
transistors', against the 0.2 dB of its row, which stays in signoff/pending.
Over the model's 200 fixed seeds at tt the calibrated gain stays within
0.34 dB of typical (limit 1.5 dB), and the code's σ is 0.61 against 0.74 over
the cal bench's 30 transistor samples. No seed reaches code 0 or 31. The
SAR's testbench ran its searches against the model's comparator and the
reset test with no failure and no unknown output. The stock flow routed the
SAR with no violation and left 0.889 ns of slack at the slow corner and
0.224 ns at the fast corner. Each of the seven planted faults is caught,
among them the kick capacitors left out, which the strobe row catches at
fast_hot. What is not met or not built yet is listed in signoff/pending,
which CI prints.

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

`.ci/run` installs what is missing, builds everything, runs the tests, runs
the calibration bench once from a clone whose path holds capitals, runs the
whole `signoff run` of each drawn block (signoff/lna_core.toml,
band_switch.toml, input_bias.toml and comparator.toml) and of the IP
(signoff/ormeta.toml), and prints signoff/pending. It runs as many jobs at a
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
| layout | the Magic scripts that draw lna_core, band_switch, input_bias and the comparator from the kit's device generators, their shared drawing procedures, and the project's own rule and centroid measures |
| benches | ngspice decks and Tcl command benches |
| meas | Tcl measurement procedures |
| tests | tcltest cases, with cases/ and fixtures/ for inputs |
| tools | CPU time report of CI, the crossings' configuration, the mismatch sweep's table, the datasheet's plots |
| signoff | configuration, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, noise breakdown, crossings |
