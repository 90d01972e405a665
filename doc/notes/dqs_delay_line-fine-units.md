# DQS delay line: fine units on the tap-like cell

The first units on the new fine cell were short gates (1.7 um NMOS and 2.1 um PMOS at 0.15 um). Their overlap stays on the node when the unit is off, and with fourteen of them the fine cell took about 250 ps at code 0 at ss, against 123 ps for a chain cell under the same wiring (settled-edge deck, schematic). The units are now 0.42 um wide and 0.61 to 0.86 um long, with about the same gate area, and the fine cell at code 0 takes about 175 ps at ss.

With the same unit on both nodes, the falling output gained 8% more fine range than the rising one at ff (73 against 67 ps), while the two were within 1% at ss. Moving PMOS area to the tap-node unit and NMOS area to the mid-node unit evened the two edges at ff (71 against 70 ps) and left the falling range 3% short at ss. The units now sit halfway between the two splits. The falling range is 3% larger at ff and 1% smaller at ss, which keeps both edges inside the fine window at every corner (see the ratios of attempt four in the note on the line's monotonicity over corners).
