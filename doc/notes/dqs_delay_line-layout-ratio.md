# Delay line layout: tap against fine range

The drawn slices put 4.9 fF of wiring on each tap node and 4.4 fF on each mid node, against the 1.0 and 0.4 fF that the schematic assumes, because each select flop takes its clocks from the tap cell two slices to its right (about 10 um of met2 across and 5.5 um of risers for each of the two nets). The fine units see no such increase, so the drawn line's tap grows against its fine range.

The line bench of `signoff/dqs_delay_line.toml` at ff on the extracted netlist (every tap at fine code 0, then code 127, each read back) measured taps of 81 to 92 ps, against 62 to 66 ps on the schematic, and a fine range of 54 ps on the last tap against 61 ps, a ratio of about 1.7 (both from the clean-clone CI run of 36b473b). The block bench at ff on an earlier extraction, with the unit shortened to 0.57 um, gave a largest step of 44.1 ps and a range of 1397 ps. The ratio must stay above 1 at every corner and below about 1.3 at ss for the 25 ps step, so this floorplan would need about 1.5 times the unit load. A unit of 0.57 um, tried first, went the wrong way and was put back to 0.62 um, because the runs that had suggested it had taken the schematic instead of the extracted netlist (the extracted file was picked up by its file name, not by the subcircuit it defines, which is now mended in `newel/spice.py`).

The next floorplan should first shorten the select flops' clock wires, which set most of the tap wiring, and then set the unit from the extracted table.
