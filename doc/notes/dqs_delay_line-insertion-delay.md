# DQS delay line: code-0 strobe path outside its window

The code-0 strobe path (receiver, line at code 0, tree, rising edges from the receive pad) must lie within 640 to 1040 ps at every corner. With tap 0 driven by its own chain cell and the fine units on a copy of the chain cell, it does not.

| Corner | Receiver | Line at code 0 | Tree | Path |
|---|---|---|---|---|
| tt | 134 ps | 638 ps | 280 ps | 1052 ps |
| tt, 1.71 V | 145 ps | 697 ps | 304 ps | 1145 ps |
| tt, 1.89 V | 125 ps | 592 ps | 261 ps | 977 ps |
| ss | 173 ps | 834 ps | 355 ps | 1363 ps |
| ff | 108 ps | 497 ps | 224 ps | 829 ps |

The receiver and tree come from `measure_dqs.strobe_path_delays` with this line as the receiver's load, and the line from a settled-edge deck under the tree root, all on the schematic with the first floorplan's extracted wiring on the multiplexer (9.6, 6.5 and 9.8 fF on its three levels). At ss, before the control clock buffer on `bus` was widened (820 ps at code 0), the line split into 125 ps for the cell in front of tap 0, 441 ps for the four multiplexer levels, 158 ps for the fine cell at code 0 and 97 ps for the output inverters. The wider buffer added 14 ps at ss.

The path is slow by 323 ps at ss and by 12 ps at tt, while ff has 189 ps to spare. Cutting delay alone cannot close it, because the path grows 1.64 times from ff to ss against the window's 1.625, and receiver, line and tree each grow 1.59 to 1.68 times. The stacked multiplexer gates grow the most. A chain of plain inverters at a fan-out of three grew 1.42 times from ff to ss in a scratch deck, so a path built mostly of inverters, with a shorter multiplexer on shorter wires, is the way to hold both ends of the window.
