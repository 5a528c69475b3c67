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
`.ci/run` on a clean clone of commit 05c061b restricted to two cores
(`taskset -c 0,1`), read from the run's values.csv and bench logs. The
whole `.ci/run` took 39 min 16 s of wall time and 74.3 CPU-minutes by
`tools/cpu_time.tcl` (the CI cost document in doc gives every bench's
share). lna_core, the comparator, band_switch and input_bias are drawn and
every bench simulates their extracted netlists (capacitance only); bias_dac
and cal_ref are schematics with estimated wire loads. The calibrated rows
hold the code that the whole circuit settled at in its own power-up
transient at that corner. That run's only failure was the kick capacitor
fault's patch, which no longer applied to the rebalanced comparator. The
patch was remade in the next commit and caught at tt and fast_hot by a cal
run of its own (5.15 mV at fast_hot). A clean-clone `.ci/run` of commit
bef8d6c, cloned beside the shared lock as in CI, on all eight cores of this
machine exited 0 in 17 min 48 s with 96.9 CPU-minutes: the lock compared
equal, SIGNOFF PASS for the four drawn blocks and SIGNOFF OPEN for the IP
with only the pending goals open, and its faults 7 of 7 caught. Eight jobs
at a time run each job about a third slower than two.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Tone gain at 2.44 GHz, after calibration (dB) | ≥ 12 | 14.61 | 14.35 | 14.42 | 14.58 | 14.56 |
| Settled code | 3 to 28 | 14 | 8 | 13 | 17 | 21 |
| Cycles from reset release to done | ≤ 40 | 38 | 38 | 38 | 38 | 38 |
| Comparator trip at the loop voltages, both searches (mV) | −1 to +1 | +0.13 | −0.00 | −0.24 | −0.54 | +0.36 |
| Trip bracket of the strobes, point nearest balance (mV) | −1 to +1 | 0 | 0 | 0 | −0.24 | 0 |
| S11 at 1.89 GHz (dB) | ≤ −8 | −10.9 | −10.1 | −10.4 | −11.4 | −11.5 |
| S11 at 2.44 GHz (dB) | ≤ −8 | −11.9 | −11.1 | −11.6 | −12.5 | −13.0 |
| Gain, DECT band, lowest (dB) | ≥ 12 | 15.55 | 15.11 | 15.13 | 15.64 | 15.53 |
| Gain, Bluetooth band, lowest (dB) | ≥ 12 | 14.43 | 14.14 | 14.26 | 14.39 | 14.36 |
| NF, DECT band, highest (dB) | ≤ 4 | 2.20 | 2.01 | 2.77 | 2.37 | 2.40 |
| NF, Bluetooth band, highest (dB) | ≤ 4 | 2.28 | 2.00 | 2.68 | 2.55 | 2.51 |
| Rollett K, DECT band, lowest | > 1 | 14.2 | 18.2 | 13.9 | 12.7 | 12.5 |
| Rollett K, Bluetooth band, lowest | > 1 | 10.9 | 13.2 | 10.0 | 10.3 | 9.9 |
| K, 50 MHz to 30 GHz, DECT state | ≥ 1 | 2.61 | 3.11 | 2.39 | 2.52 | 2.49 |
| μ, 50 MHz to 30 GHz, DECT state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| K, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 3.43 | 4.03 | 3.06 | 3.37 | 3.26 |
| μ, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| Headroom of M1 and M2 (mV) | ≥ 0 | 97 | 89 | 88 | 111 | 91 |
| Replica headroom, codes 0 to 31 (mV) | ≥ 30 | 115 | 61 | 56 | 131 | 45 |
| Tail ratio at code 16, over its design value | within 2 % of tt | 1.0132 | 1.0085 | 1.0076 | 1.0195 | 1.0079 |

The comparator's latch is drawn with its two nodes loaded within 0.1 fF of
each other, where a 0.6 fF difference had given the drawn comparator a
state-dependent offset of a few mV at the hot corners. With it, every
mismatch sample at tt, slow_cold, slow_hot and fast_hot brackets the
replica's crossing in both searches. At slow_hot_bcs 10 of 60 samples still
run their first search to code 31 and settle two or three codes high
(signoff/pending). The table below is the fixed-seed mismatch sweep of
`make mismatch-corners` at commit ecbcd65, whose circuits are those of
05c061b.

| Corner | Samples with an open search | Codes | Trip (mV) | σ calibrated, 1.89 / 2.44 GHz (dB) | σ at code 16 (dB) |
|---|---|---|---|---|---|
| tt | none of 60 | 13 to 15 | 0 to +0.25 | 0.101 / 0.097 | 0.094 / 0.090 |
| slow_cold | none of 60 | 7 to 9 | 0 to +0.17 | 0.132 / 0.128 | 0.101 / 0.097 |
| slow_hot | none of 60 | 12 to 15 | 0 to +0.53 | 0.114 / 0.109 | 0.084 / 0.079 |
| fast_hot | none of 60 | 16 to 19 | −0.95 to 0 | 0.106 / 0.101 | 0.080 / 0.076 |
| slow_hot_bcs | 10 of 60 | 20 to 24 | 0 to +1.88 | 0.132 / 0.127 | 0.086 / 0.082 |

Power after calibration is 4.67 mW at tt (limit 11 mW). The calibrated
gain, lowest over each band, lies within 0.43 dB of tt in the DECT band and
0.28 dB in the Bluetooth band over the five corners. The 0.5 dB tracking
goals are met, and the 0.3 dB goal of the DECT band is not. The loop action
runs on the cal bench: with iref at 40 and 60 µA the code moves to 19 and 10
and the gain at 2.44 GHz stays within 0.09 dB of its 50 µA value. Over 30
fixed-seed samples at tt the code settles at 13 to 15, every search
brackets the crossing with the mean trip at balance, and the calibrated
gain's σ is 0.102 dB at 1.89 GHz and 0.098 dB at 2.44 GHz, so 3σ is 0.305
and 0.293 dB against the 0.3 dB goals. The comparator's offset σ is 1.25 mV
over 30 samples on the schematic, the extracted comparator's offset at tt
is +0.19 mV, and IIP3 at tt is +2.6 dBm. Each drawn block passes DRC and LVS
in its own configuration (lna_core 29,822 µm², comparator 18,711 µm²,
input_bias 4,099 µm², band_switch 828 µm²). The crossings outside the
sign-off corners were run on an earlier design and have not been run again
(Crossings document).

The real-number model is fitted at each corner by the model bench of the
same run, from block runs of the whole circuit with the drawn blocks
extracted and the code held, including a block run of the extracted
comparator alone at the loop's node voltages for its trip in each search
state. It is compared with those runs over codes 0 to 31 in both bands and
with the code that the whole circuit settled at in the bench's own
calibration transient.

| Model figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Model code, no comparator offset, less settled code | −1 to +1 | 0 | 0 | 0 | +1 | −1 |
| Model calibrated gain error, 1.89 GHz (dB) | ±0.2 | +0.011 | −0.014 | −0.073 | +0.011 | −0.011 |
| Model calibrated gain error, 2.44 GHz (dB) | ±0.2 | +0.016 | −0.018 | −0.072 | +0.015 | −0.013 |
| Model gain error over codes 0 to 31 (dB) | ≤ 0.5 | 0.060 | 0.125 | 0.212 | 0.059 | 0.126 |
| Model code with the comparator's trips | | 14 | 8 | 13 | 17 | 21 |

Over the model's 200 fixed seeds at tt the calibrated gain stays within
0.32 dB of typical (limit 1.5 dB), and the code's σ is 0.62 against 0.69
over the cal bench's 30 transistor samples. No seed reaches code 0 or 31.
The SAR's testbench ran its searches against the model's comparator and the
reset test with no failure and no unknown output. The stock flow routed the
SAR with no violation and left 0.889 ns of slack at the slow corner and
0.224 ns at the fast corner. Each of the seven planted faults is caught. What is
not met or not built yet is listed in signoff/pending, which CI prints.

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
| doc | datasheet and its plots, design review, design failures, noise breakdown, crossings, CI cost and shares |
