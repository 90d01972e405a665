# Crossed corners

The three locked corners tie the slow process to low supply and high temperature and the fast
process to high supply and low temperature, with the kit's resistors and capacitors moving with
the transistors. `make crossed` runs the `blocks` bench (every block's own bench, the model on
that corner's parameters and the logic trained on it) at four crossings of the specification's
ranges, outside sign-off, and leaves each log under `build/crossed/`. The table below is from
one such run on the schematic blocks at commit 4c95260 (the four crossings side by side, one simulation
each at a time); the transistor lane itself was not run at these crossings.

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
| Pull-up, pull-down, ODT code (design range 10 to 57) | 37, 24, 37 | 24, 22, 24 | 27, 16, 27 | 30, 31, 30 |
| Delay line largest step, ps (at most 25 at ss) | 23.7 | 11.9 | 10.2 | 17.2 |
| Delay line smallest step, ps (at least 0) | 11.62 | 8.40 | 7.50 | 12.70 |
| Delay line range, ps (at least 600 at ff) | 1737 | 1387 | 1115 | 1792 |
| Tap against fine range, smallest and largest ratio | 1.210, 1.274 | 1.107, 1.138 | 1.120, 1.169 | 1.127, 1.176 |
| Fine window margin, ps | 1.1 | 8.1 | 7.0 | 7.5 |
| Line rise less fall, worst, ps | −16.9 | 16.0 | 3.4 | 19.8 |
| Strobe duty stack, ps (at most 30) | **60.6** | **35.3** | 20.9 | 25.7 |
| Tree true against complement skew, ps (at most 15) | **24.3** | 9.5 | 2.2 | 4.5 |
| Receiver duty error, ps | 19.4 | 9.8 | 5.0 | 1.4 |
| Code-0 strobe path, receiver + line + tree, ps (640 to 1040) | 167 + 823 + 340 = **1329** | 125 + 635 + 284 = **1044** | 106 + 507 + 224 = 838 | 173 + 850 + 355 = **1378** |
| ZQ comparator wrong decisions (0) | 0 | 0 | 0 | 0 |
| ZQ comparator offset sigma, mV (at most 1.5) | 0.66 | 0.91 | 0.71 | 0.90 |
| Slicer offset after trim, nominal device, mV | 0.33 | 0.00 | 1.58 | 0.14 |
| Vref kickback, mV (5 in the plan) | 2.3 | 3.4 | 4.3 | 3.0 |
| Serializer and deserializer checks | pass | pass | pass | pass |
| Full and wake-up training, word clocks (2048, 256) | 1127, 158 | 1082, 150 | 1294, 189 | 1098, 149 |
| Trainings in error (0) | 0 | 0 | 0 | 0 |
| Model margin, UI (stretch, 0.25) | 0.71 | 0.77 | 0.74 | 0.72 |
| DQS code of the full training and the wake-up | 34, 33 | 22, 21 | 52, 51 | 29, 28 |
| Td at those codes, ps (750 to 1300) | **1795, 1783** | 1286, 1275 | 1294, 1286 | **1789, 1774** |

Every block works at every crossing, and calibration and training succeed, with both trainings
on the same run. The fine window holds at every crossing, with 1.1 ps of margin at ss cold, where
the largest step is 23.7 ps. The strobe path misses the figures shown in bold. The code-0 path is
over its window at both ss crossings and, by 3.7 ps, at ff hot at low supply, so Td lands a UI
late at the ss crossings as it does at ss. At ss cold the tree's true against complement skew and
the receiver's duty error take the duty stack to 60.6 ps, and at ff hot at low supply the line's
rise less fall takes it to 35.3 ps. The tree, the receiver and the line's two edges were balanced
at the locked corners only. These misses stand in `signoff/pending` as `crossed-ss-cold-strobe`.
sf, fs and the capacitor extremes alone were not run.
