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

## Doubled buffers on the drawn line

With the six devices at twice their widths and the layout redrawn (commit ed2428b's script, extracted), the line bench at ss read back codes 0 to 24 and stopped at code 32, with the two timed rises 1.51 ps from a period apart. A scratch copy of its deck (under `build/scratch/ss32`) timed each tap step from the fall of `bus` that clocks the pipeline register:

| Event at the step to code 32, ps after `bus` falls | Extracted |
|---|---|
| `pipeline_clockb` rises | 120 |
| `coarse5` rises | 293 |
| `hi1` falls | 394 |
| `hi0` rises | 592 |
| `seld3` falls | 674 |
| tap 5 falls, closing select flop 3 | 743 |
| `sel3` falls | 1930 |

`seld3` fell 69 ps before the clock of its flop, which missed it, so taps 3 and 4 were both selected for a period. The step to code 48 left 78 ps and also turned the old select off a period late, while steps that left 91 ps or more were taken on time. The deselecting line is always the one that rises, and it follows the coarse bit that falls, which the pipeline flop's 2 um output NMOS drives 170 ps after the one that rises.

Two drawn loads made this path slow:

- The eight decode lines ran side by side on met3 at a 0.7 um pitch over 190 um, so `hi0` carried 46.9 fF, of which 15.0 fF to `hi1` (which falls while `hi0` rises) and 16.0 fF to `lo3`. The low lines now run on met3 and the high lines on met4 between them, each 1.4 um from the next line of its layer, ordered so that no two lines that switch at the same tap step are neighbours. `hi0` now carries 37.9 fF and the lines 28.6 to 35.9 fF. With this alone the line bench at ss passed code 32 and stopped at code 64 (2.93 ps).
- `pipeline_clockb` and `pipeline_clockb_late` ran on neighbouring tracks along the register and coupled 12.0 fF. The late clock now runs by the VDD rail, which took `pipeline_clockb` from 30.6 to 25.5 fF.

Sizes were tried in the short scratch deck of the step to code 8, as the deselect time (`seld0` falls) and the shift of the output edge, both against the doubled buffers (623 ps):

| Pipeline clock buffer | `seld0` falls | Output edge |
|---|---|---|
| second stage doubled again | 596 ps | +0 ps |
| first stage 1.5 times, second doubled | 559 ps | +18 ps |
| first stage PMOS 1.5 times, second doubled | 555 ps | +12 ps |
| first stage doubled, second tripled | 537 ps | +34 ps |
| first stage NMOS halved, PMOS 1.5 or 2 times | register not loaded | |

A larger first stage loads `bus` and delays every output edge, and a first stage with a weaker NMOS lets `pipeline_clockb` fall so late after `bus` rises that the register misses its code. Only the second stage's NMOS, which gives the timed fall of `pipeline_clock`, is doubled again (5.04 um). With the decode lines and late clock redrawn, `seld0` falls 578 ps after `bus` at the step to code 8 and the output edge does not move, and the line bench at ss reads back all 17 codes (range 1936.7 ps).
