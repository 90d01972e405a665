# Delay line layout: pipeline clocks too slow for their drawn wire

On the extracted line of commit 4cc5e02 the line bench reads back every code at tt and ff, but at ss it stops at code 8: the two timed rises, the fourth and fifth after `sync2`, differ from a period by 2.42 ps (`signoff sim signoff/dqs_delay_line.toml line --corner ss`). The new tap first shows on the fourth rise instead of the third, so the timed rises are its first and second edges.

## Cause

A scratch copy of that bench's deck, cut short after code 8 (under `build/scratch/ss8`), timed the path from the fall of `bus` to the new select at ss:

| Event, ns | Schematic | Extracted |
|---|---|---|
| `bus` falls | 16.202 | 16.243 |
| `pipeline_clockb` rises | 16.296 | 16.421 |
| `coarse3` rises | 16.418 | 16.832 |
| `seld1` rises | 16.560 | 17.014 |
| `sel1` rises | 17.210 | 18.263 |

The pipeline register's output follows `bus` by 589 ps on the extracted line against 216 ps on the schematic, so `seld1` rises after select flop 1 has closed on the fall of tap 3, and the tap changes one period later. Removing the next `load` from the deck changes nothing.

The pipeline clocks carry 26.4, 28.8 and 28.6 fF of drawn wire (`pipeline_clock`, `pipeline_clockb`, `pipeline_clockb_late`) against the schematic's 8, 4 and 8 fF, because the seven flops of the pipeline register span 96 um of the multiplexer row, the four coarse ones 20.4 um each. Moving the clocks off the slave nodes and apart (commit 4176565) took 7.4 fF off `pipeline_clock` but did not change the order of the loads.

## Fix

The clock buffers must be sized for the drawn wire. In the same scratch deck at ss, with `xpcan`, `xpcap`, `xpcbn`, `xpcbp`, `xpccn` and `xpccp` at twice their widths, `coarse3` follows `bus` by 279 ps, the new tap shows on the third rise and the two timed rises agree to 0.0 ps. The wider `xpcan` and `xpcap` load `bus`, which moves every output edge 17 ps later at ss. At three times the widths the path is only 18 ps faster.
