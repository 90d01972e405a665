# Delay line: extracted line in the lane and block benches

The second floorplan passes DRC, LVS and its own range row (`signoff run signoff/dqs_delay_line.toml` on commit f062c45: SIGNOFF PASS, 1217 ps from code 0 to code 127 at ff). With the line's `layout` key in `signoff/newel.toml`, signoff handed the `blocks` and `lane` benches its extracted netlist (capacitance only), and the receiver bench loaded the whole extracted line with the tree root behind it.

## What failed

The lane bench at tt (`signoff sim signoff/newel.toml lane --corner tt` on f062c45, extracted line) stopped in the reduced description's third deck. Code 64 did not settle: its rising edges a period apart differed by 1.17 ps, against the 1 ps that the settled-edge decks allow. The three reduced decks took 217, 195 and 189 CPU seconds on the extracted line, and the whole bench 827 CPU seconds before it stopped. Because the bench stops, every lane row at tt goes unmeasured, so the layout key was taken out again and the benches simulate the schematic.

Code 64 is the first code of tap 8, the coarse change from tap 7 to tap 8 that moves the most significant coarse bit. A drift of about 1 ps a period after the code has landed points to a node that charges slowly after the change, not to a code that lands late, which would move the edge by a tap. The cause has not been found. Allowing more than 1 ps between settled edges would ease a gate, so it was not done.

## Next

Time codes 63 to 65 at tt on the extracted line edge by edge for ten periods, with the pipeline, retiming and select nodes probed, to find which node is still moving, then return the layout key.
