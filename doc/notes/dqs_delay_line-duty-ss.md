# DQS delay line: rise less fall over the duty budget at ss

The blocks bench at ss on the rebuilt line, with the pipelined control section in place (`signoff run signoff/newel.toml` in the work tree on commit fa9e3b7, schematic), gave a line rise less fall of 21.3 ps at code 0 growing to 25.9 ps at code 127. With the tree's 4.5 ps and the receiver's 1.3 ps that is a duty stack of 31.8 ps against 30. Decks of the datapath alone, with sources on the select and fine code lines, had given 15.8 to 19.3 ps at ss, and the difference of about 6 ps lies with what those decks left out: the control section's loads and drivers (the pipeline clock inverter on `bus` and the fine line drivers).

The rising output edge is the slower one at ss, and the gap closes towards ff (5.5 to 7.0 ps there). The output inverter's PMOS was widened from 4 to 4.8 um. It sits behind `out_a`, the last load of the fine cell's tap node, so the fine range does not move.

| Rise less fall, settled edges, codes 0, 63, 127 | tt | ss | ff |
|---|---|---|---|
| PMOS 4 um | 12.8 to 13.2 ps | 21.3 to 25.9 ps | 5.5 to 7.0 ps |
| PMOS 4.8 um | 7.8 to 8.3 ps | 15.4 to 19.7 ps | 1.5 to 2.7 ps |
| PMOS 5.6 um (tried) | | 10.4 to 14.4 ps | −1.7 to −0.7 ps |

These come from scratch decks of the line under the tree root (schematic, the table bench's settled-edge deck with three codes). The 4.8 um device was kept because it leaves both corners inside their own targets (25 ps at ss, 12 ps at ff) with room to spare at each.
