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

The figures below are from `signoff run signoff/ormeta.toml`, the CI run of
this commit, read from build/signoff/ormeta/spec/values.csv. Every block is
simulated from its schematic with estimated wire loads, because lna_core is
not drawn yet. The calibrated rows hold the code that the whole circuit
settled at in its own power-up transient at that corner.

| Figure | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| Tone gain at 2.44 GHz, after calibration (dB) | ≥ 12 | 15.54 | 16.32 | 15.89 | 14.90 |
| Settled code | 3 to 28 | 11 | 11 | 12 | 10 |
| Cycles from reset release to done | ≤ 40 | 29 | 29 | 29 | 29 |
| S11 at 1.89 GHz (dB) | ≤ −8 | −13.4 | −14.7 | −14.8 | −11.8 |
| S11 at 2.44 GHz (dB) | ≤ −8 | −18.3 | −17.1 | −18.6 | −19.0 |
| Gain, DECT band, lowest (dB) | ≥ 12 | 15.08 | 15.70 | 14.96 | 14.55 |
| Gain, Bluetooth band, lowest (dB) | ≥ 12 | 15.42 | 16.19 | 15.77 | 14.80 |
| NF, DECT band, highest (dB) | ≤ 4 | 2.84 | 2.46 | 3.63 | 3.18 |
| NF, Bluetooth band, highest (dB) | ≤ 4 | 2.33 | 1.83 | 2.60 | 2.75 |
| Rollett K, DECT band, lowest | > 1 | 22.7 | 25.8 | 21.9 | 22.2 |
| Rollett K, Bluetooth band, lowest | > 1 | 13.3 | 14.0 | 11.3 | 13.9 |
| Headroom of M1 and M2 (mV) | ≥ 0 | 93 | 92 | 87 | 98 |
| Power after calibration (mW) | ≤ 11 at tt | 3.65 | 3.04 | 3.27 | 4.36 |
| Gain at mid-scale code 16, Bluetooth band (dB) | printed | 16.14 | 16.89 | 16.29 | 15.64 |

The settled gain lies within 0.77 dB of tt in the Bluetooth band and 0.62 dB
in the DECT band, against 1.5 dB. With iref at 40 µA and 60 µA the code moves
to 17 and 8, and the Bluetooth gain stays within 0.13 dB of its 50 µA value,
where the gain at the fixed mid-scale code moves by up to 0.72 dB. The comparator's offset sigma is
1.3 mV over 30 mismatch samples, and IIP3 at tt is +2.8 dBm. What is not met
or not built yet is listed in signoff/pending, which CI prints.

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
whole `signoff run` of the drawn core (signoff/lna_core.toml) and of the IP
(signoff/ormeta.toml), and prints signoff/pending and each bench's CPU time.

The crossings of the corner ranges that the sign-off leaves out run outside
CI, once, with `make crossings`; doc/crossings.rst records them.

## Repository

The folders hold the following.

| Folder | Contents |
|---|---|
| xschem | leaf schematics, and the scripts that type out the regular ones |
| spice | top level, SAR cosimulation wrapper and package model |
| rtl | the SAR |
| layout | the Magic script that draws lna_core from the kit's device generators, and the project's own rule and interleaving measures |
| benches | ngspice decks and Tcl command benches |
| meas | Tcl measurement procedures |
| tests | tcltest cases, with cases/ and fixtures/ for inputs |
| tools | CPU time report of a sign-off run, the crossings' configuration |
| signoff | configuration, the locked limits and the pending list |
| doc | design review, design failures, noise breakdown, crossings |
