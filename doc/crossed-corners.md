# Crossed corners

The three locked corners tie the slow process to low supply and high temperature and the fast
process to high supply and low temperature, with the kit's resistors and capacitors moving with
the transistors. `make crossed` runs the `blocks` bench (every block's own bench, the model on
that corner's parameters and the logic trained on it) at four crossings of the specification's
ranges, outside sign-off, and leaves each log under `build/crossed/`. The table below is from
one such run on the schematic blocks; the transistor lane itself was not run at these crossings.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss cold | ss | 1.71 V | −40 °C | high |
| ff hot at low supply | ff | 1.71 V | 125 °C | low |
| ff with passives high | ff | 1.89 V | −40 °C | high |
| ss with passives low | ss | 1.71 V | 125 °C | low |

| Figure (limit) | ss cold | ff hot, 1.71 V | ff, passives high | ss, passives low |
|---|---|---|---|---|
| Channel loss at 1 GHz, dB (3.8 to 4.2) | 4.00 | 4.00 | 4.00 | 4.00 |
| Driver pull-up, ohm (30.6 to 37.4) | 34.3 | 34.3 | 34.4 | 34.5 |
| Driver pull-down, ohm (30.6 to 37.4) | 34.4 | 34.5 | 34.4 | 34.4 |
| ODT, ohm (43.2 to 52.8) | 48.0 | 48.1 | 48.2 | 48.3 |
| Pull-up, pull-down, ODT code (design range 10 to 57) | 37, 23, 37 | 24, 22, 24 | 26, 15, 26 | 30, 31, 30 |
| Delay line largest step, ps (at most 25 at ss) | **25.6** | 13.7 | 11.8 | 20.2 |
| Delay line smallest step, ps (at least 0) | 1.42 | 2.00 | 1.21 | 6.86 |
| Delay line range, ps (at least 600 at ff) | 1606 | 1282 | 1034 | 1665 |
| Strobe duty stack, ps (at most 30) | **74.1** | 22.0 | 25.4 | 25.1 |
| Tree true against complement skew, ps (at most 15) | **24.3** | 9.5 | 2.2 | 4.5 |
| Code-0 strobe path, ps | 1002 | 783 | 626 | 1031 |
| ZQ comparator wrong decisions (0) | 0 | 0 | 0 | 0 |
| ZQ comparator offset sigma, mV (at most 1.5) | 0.77 | 1.06 | 1.14 | 0.96 |
| Slicer offset after trim, nominal device, mV | 0.33 | 0.00 | 1.58 | 0.14 |
| Vref kickback, mV (5 in the plan) | 2.3 | 3.4 | 4.3 | 3.0 |
| Serializer and deserializer checks | pass | pass | pass | pass |
| Full and wake-up training, word clocks (2048, 256) | 936, 142 | 1031, 174 | 1136, 213 | 1046, 148 |
| Trainings in error (0) | 0 | 0 | 0 | 0 |
| Model margin, UI (stretch, 0.25) | 0.71 | 0.70 | 0.80 | 0.75 |
| Model Td at the trained code, ps (750 to 1300) | 1200 | 1219 | 1238 | 1229 |

Every block works at every crossing, and calibration and training succeed. The strobe path
misses three figures at ss cold, shown in bold: the largest delay step by 0.6 ps, and the tree's
true against complement skew and with it the strobe duty stack. The tree and the line's rising
and falling edges were balanced at the locked corners only. These misses stand in `signoff/pending` as `crossed-ss-cold-strobe` until the strobe
path is balanced for the cold slow case. sf, fs and the capacitor extremes alone were not run.

These runs were made before the model took the running strobe and the DQ receive load, and before the receiver's output stage grew to 2/4 for the delay line's load, so the model figures (margin, Td) and the strobe duty stack above describe that earlier state. The crossings were not run again after those changes.
