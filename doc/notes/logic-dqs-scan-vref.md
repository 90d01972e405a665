# Full training and wake-up on different runs

On the committed ss parameter set, `python3 benches/logic.py --train tests/cases/model/ss.txt --scan
FILE` (commit 00481a2, model) ended the full training on strobe code 52 and the wake-up on code 15.
The full training's run was codes 38 to 67, where Td is 1752 ps, a UI later than the wake-up's run
of 4 to 27 (Td 1271 ps). Both trainings ended done and valid. The byte bench printed only the
wake-up's code, which the lane applies, so the lane's Td row never saw the full training's code.

Cause: the full training scanned the strobe at the reset Vref (code 21), where the eye is so open
at ss that code 0 passes. The earliest run (codes 0 to 29) then has no failing code below it and is
skipped, as the run rule requires, and the next run is taken. The wake-up scans at a Vref with
margin, halfway from the trained Vref to the last passing Vref code, where code 0 fails and the
earliest run is whole. The two trainings found different runs because they scanned at different
Vref.

Fix: after Vref centring the full training walks the coarse tap down to code 0, sets the wake-up's
Vref and scans every code again (a new sequencer state, DQS re-centring). The run found there is the
one kept: its centre becomes the strobe code, its edges go to DQS_DELAY and its width bounds the
wake-up's runs. The trained Vref is written back before the move to the centre, and also when the
training fails while the wake-up's Vref is applied. The first scan now only places the strobe for
Vref centring. The byte bench prints both trainings' codes and the model's Td at each, and the
blocks bench gives them to three rows of their own (Td at each code, 750 to 1300 ps, and the codes
within 8 of each other).

| Set | Full code, run, Td before | Wake-up code, run, Td before | Full code, run, Td after | Wake-up code, run, Td after | Full, wake-up clocks before | After |
|---|---|---|---|---|---|---|
| tt | 42, 24 to 61, 1260 ps | 43, 28 to 59, 1272 ps | 45, 29 to 62, 1294 ps | 44, 29 to 59, 1281 ps | 1016, 174 | 1235, 174 |
| ss | 52, 38 to 67, 1752 ps | 15, 4 to 27, 1271 ps | 15, 3 to 28, 1271 ps | 15, 3 to 27, 1271 ps | 1029, 148 | 1148, 138 |
| ff | 74, 51 to 98, 1265 ps | 76, 57 to 95, 1282 ps | 77, 57 to 98, 1290 ps | 76, 58 to 95, 1282 ps | 1127, 209 | 1462, 209 |
| ss, 1.89 V | 29, 13 to 45, 1267 ps | 30, 17 to 43, 1277 ps | 31, 17 to 45, 1292 ps | 30, 17 to 43, 1277 ps | 968, 154 | 1132, 154 |
| ff, 1.71 V | 52, 33 to 72, 1266 ps | 54, 38 to 71, 1286 ps | 55, 39 to 72, 1296 ps | 54, 38 to 71, 1286 ps | 1049, 185 | 1300, 185 |
| tt, 1.71 V | 33, 16 to 50, 1269 ps | 34, 21 to 47, 1280 ps | 35, 20 to 50, 1292 ps | 33, 20 to 47, 1269 ps | 981, 161 | 1160, 161 |
| tt, 1.89 V | 52, 32 to 72, 1269 ps | 53, 36 to 71, 1281 ps | 55, 38 to 72, 1301 ps | 53, 36 to 71, 1281 ps | 1046, 185 | 1297, 185 |
| tt, −40 °C | 46, 28 to 65, 1271 ps | 47, 32 to 63, 1282 ps | 48, 32 to 65, 1287 ps | 48, 33 to 63, 1287 ps | 1028, 177 | 1254, 177 |
| tt, 125 °C | 37, 19 to 56, 1263 ps | 39, 24 to 55, 1286 ps | 39, 24 to 55, 1285 ps | 40, 25 to 55, 1288 ps | 1001, 169 | 1197, 167 |

The figures come from `benches/logic.py --train` on each committed set in `tests/cases/model/`
(model, parameter sets from the schematic blocks), Td as the model gives it at the code (receiver,
delay line and tree). With the second scan both trainings land on the same run on every set, the two
codes at most 2 apart. The full training now takes 1132 to 1462 clocks against 2048, and at most
1718 when every scan runs to its end. The blocks bench at ss (`signoff sim signoff/newel.toml blocks
--corner ss`, parameters from the schematic blocks of that run) gave code 16 and Td 1280 ps for the
full training, code 15 and Td 1269 ps for the wake-up, in 1146 and 140 clocks.

Two things are not met or not mended here. At the wake-up's Vref the full scan's right edge lies 0
to 3 codes later than the wake-up's bisected one, so the full training's Td lies up to 23 ps above
the wake-up's. It reaches 1301 ps on the tt 1.89 V set, over the 1.3 ns of the Td rows, and 1294 ps
at tt and 1290 ps at ff, within them. The lane applies the wake-up's code, whose Td is at most
1288 ps on these sets. The byte bench's Vref case on the tt set also shows that Vref is centred at
the first run's centre (strobe code 42), where the model's Vref centre is 26, while at the kept
code (44) it is 27, against the trained 25.
