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
`.ci/run` on a clean clone of this commit's design, read from
build/signoff/ormeta/spec/values.csv. lna_core is drawn and every bench
simulates its extracted netlist (capacitance only); the other blocks are
schematics with estimated wire loads. The calibrated rows hold the code that
the whole circuit settled at in its own power-up transient at that corner.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Tone gain at 2.44 GHz, after calibration (dB) | ≥ 12 | 14.74 | 14.65 | 14.70 | 14.94 | 14.76 |
| Settled code | 3 to 28 | 14 | 9 | 14 | 19 | 22 |
| Cycles from reset release to done | ≤ 40 | 38 | 38 | 38 | 38 | 38 |
| S11 at 1.89 GHz (dB) | ≤ −8 | −11.0 | −10.3 | −10.5 | −11.8 | −11.7 |
| S11 at 2.44 GHz (dB) | ≤ −8 | −12.5 | −11.6 | −12.2 | −13.8 | −14.1 |
| Gain, DECT band, lowest (dB) | ≥ 12 | 15.57 | 15.35 | 15.30 | 15.93 | 15.67 |
| Gain, Bluetooth band, lowest (dB) | ≥ 12 | 14.59 | 14.50 | 14.56 | 14.82 | 14.64 |
| NF, DECT band, highest (dB) | ≤ 4 | 2.19 | 1.96 | 2.72 | 2.29 | 2.36 |
| NF, Bluetooth band, highest (dB) | ≤ 4 | 2.24 | 1.92 | 2.59 | 2.43 | 2.44 |
| Rollett K, DECT band, lowest | > 1 | 14.2 | 17.7 | 13.5 | 12.1 | 12.2 |
| Rollett K, Bluetooth band, lowest | > 1 | 10.6 | 12.5 | 9.5 | 9.5 | 9.5 |
| K, 50 MHz to 30 GHz, DECT state | ≥ 1 | 2.61 | 3.01 | 2.33 | 2.40 | 2.43 |
| μ, 50 MHz to 30 GHz, DECT state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| K, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 3.45 | 3.91 | 2.99 | 3.23 | 3.22 |
| μ, 50 MHz to 30 GHz, Bluetooth state | ≥ 1 | 1.051 | 1.044 | 1.047 | 1.058 | 1.057 |
| Headroom of M1 and M2 (mV) | ≥ 0 | 97 | 90 | 88 | 114 | 90 |
| Replica headroom, codes 0 to 31 (mV) | ≥ 30 | 85 | 73 | 46 | 67 | 32 |

Power after calibration is 4.67 mW at tt (limit 11 mW). The calibrated gain,
lowest over each band, lies within 0.36 dB of tt in the DECT band and 0.23 dB
in the Bluetooth band over the five corners, where the gain at the fixed code
16 moves by up to 0.79 dB over the four locked corners. With iref at 40 and
60 µA the code moves to 19 and 11 and the Bluetooth gain stays within
0.16 dB of its 50 µA value. Over 30 fixed-seed mismatch samples at tt the
code settles at 14 to 16 and the calibrated gain has σ of 0.106 dB at
1.89 GHz and 0.102 dB at 2.44 GHz, against 0.078 and 0.075 dB at code 16. The
comparator's offset σ is 1.43 mV over 30 samples, and IIP3 at tt is
+2.4 dBm. The drawn core passes DRC and LVS in
`signoff run signoff/lna_core.toml` (34,649 µm²). The crossings outside the
sign-off corners hold every row as well (Crossings document).

The real-number model is fitted at each corner by the model bench of the
same run, from block runs of the whole circuit with lna_core extracted and
the code held, and is then compared with those runs over codes 0 to 31 in
both bands. Its code is the replica's DC crossing of the target, with no
comparator offset.

| Model figure | Limit | tt | slow_cold | slow_hot | fast_hot | slow_hot_bcs |
|---|---|---|---|---|---|---|
| Gain error against the extracted core (dB) | ≤ 0.5 | 0.058 | 0.127 | 0.212 | 0.056 | 0.126 |
| Noise figure error against the extracted core (dB) | | 0.007 | 0.007 | 0.010 | 0.004 | 0.006 |
| Calibrated code, no comparator offset | 10 to 18 at tt | 11 | 9 | 12 | 11 | 21 |

Over the model's 200 fixed seeds at tt the calibrated gain stays within
0.33 dB of typical (limit 1.5 dB), against 0.23 dB for the same seeds at code
16. No seed reaches code 0 or 31, and the code's σ is 0.44 against 0.55 over
the cal bench's 30 transistor samples. The SAR's testbench ran 800 searches
against the model's comparator and the reset test with no failure and no
unknown output. The stock flow routed the SAR with no violation (the chip's
density rules are left to its assembly) and left 0.889 ns of slack at the
slow corner and 0.224 ns at the fast corner. Each of the five planted faults
is caught, the degeneration fault once on the model's code row and once on
the cal bench's. What is not met or not built yet is listed in
signoff/pending, which CI prints; it is empty.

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
(signoff/ormeta.toml), and prints signoff/pending and each bench's CPU time.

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
them.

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
| tools | CPU time report of a sign-off run, the crossings' configuration, the datasheet's plots |
| signoff | configuration, the locked limits and the pending list |
| doc | datasheet and its plots, design review, design failures, noise breakdown, crossings |
