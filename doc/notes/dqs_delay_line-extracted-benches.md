# Delay line: extracted line in the lane and block benches

The second floorplan passes DRC, LVS and its own range row (`signoff run signoff/dqs_delay_line.toml` on commit f062c45: SIGNOFF PASS, 1217 ps from code 0 to code 127 at ff). With the line's `layout` key in `signoff/newel.toml`, signoff handed the `blocks` and `lane` benches its extracted netlist (capacitance only), and the receiver bench loaded the whole extracted line with the tree root behind it.

## What failed

The lane bench at tt (`signoff sim signoff/newel.toml lane --corner tt` on f062c45, extracted line) stopped in the reduced description's third deck. Code 64 did not settle: its rising edges a period apart differed by 1.17 ps, against the 1 ps that the settled-edge decks allow. The three reduced decks took 217, 195 and 189 CPU seconds on the extracted line, and the whole bench 827 CPU seconds before it stopped. Because the bench stops, every lane row at tt goes unmeasured, so the layout key was taken out again and the benches simulate the schematic.

Code 64 was the first code of the reduced description's second deck, so its fine bits changed from the code loaded before it. In the three decks of that run the first slot's rising edges a period apart differed by 0.32, 1.17 and 0.32 ps, and every later slot, whose fine code did not change, by 0.06 ps or less on the rising edge. The blocks bench at ss on the extraction of ed2428b, before the pipeline clock was doubled, stopped the same way at every code whose fine part changes all three bits (codes 8k and 8k+4, 1.3 to 2.7 ps on the rising edge), while the schematic settles within 0.30 ps (`doc/notes/dqs_delay_line-extracted-settle.md`). So on the drawn wiring the rising edge still carries part of the old fine code at the timed edge. The cause, for example the unit lines' extracted load and their coupling to the fine nodes, has not been traced. Allowing more than 1 ps between settled edges would ease a gate, so it was not done.

## At ss and ff

The lane bench at ss on the same extracted line (`signoff sim signoff/newel.toml lane --corner ss` on f062c45) ran through and met every row it feeds except `lane_td` (1775.8 ps, the code-0 path of `newel:spec:lane_td`): pad eye 567.1 mV and 0.811 UI, 0 errors in 128 bits, code read-back 0 bits from the register, selects and unit lines, energy 17.0 pJ/bit, and `lane_extracted` 1. It took 1742 CPU seconds, of which the lane transient 947. At ff the same bench ran through as well (2335 CPU seconds) and met every row it feeds but the stretch row `ami_eye_agreement` (18.4%): pad eye 653.7 mV and 0.919 UI, 0 errors in 136 bits, code read-back 0 bits, Td 1293.6 ps and `lane_extracted` 1.

## Td at tt on the drawn line

The extracted line's code-0 delay is longer than the schematic's, so on the drawn line the code-0 strobe path is over its window at tt as well as at ss: code 0 samples inside the first eye, the training finds no failing code below that run and centres one UI later, and Td at tt misses its row there. The lane at tt on f062c45 stopped in its reduced description, before the training and the transient, so no figure of the project's own runs is given for it; the finding comes from a whole-lane simulation of the extracted line at tt (capacitance only, receiver, tree and dummy pair loads, PRBS7 with the aggressor) made outside the benches. The README, the datasheet and the reasons of `newel:spec:lane_td` and `newel:spec:lane_extracted` say so in words.

## Next

Time a fine change (codes 7 to 8 and 3 to 4) at tt and ss on the extracted line edge by edge over ten periods, with the unit lines and both fine nodes probed, to find what is still moving at the timed edge, repair it in the schematic and the drawing, rerun the lane and the blocks at every corner on the extracted line, and then return the layout key.
