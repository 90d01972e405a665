# DQS delay line: fine unit lines late at ss

The fine retiming flops take the fine code on the fall of `bus`, two falls after the register, and the unit lines must switch within 300 ps of that fall at ss, before the first rising edge through a tap that a downward move has made earlier (about 387 ps at ss). On the schematic they switched 268 to 349 ps after it.

## What was measured

A scratch deck of the schematic at ss (tree root as load, every one-tap step with the fine code going between 0 and 7) timed each unit line at mid-rail against the fall of `bus` before it.

| Node | After the fall of `bus` |
|---|---|
| `fine_clockb` rises | 111 to 113 ps |
| `fine_clock` falls | 178 to 179 ps |
| a line that rises (its slave node falls through the NMOS clocked by `fine_clockb`) | 269 to 297 ps |
| a line that falls (its slave node rises through the PMOS clocked by `fine_clock`) | 318 to 349 ps |

Both slave nodes were driven through 0.84 um pass gates from 0.84/1.68 um inverters, and the 2/4 um line drivers then needed about 150 ps more. The falling line on bit 2 (`fineb2`, four NMOS units) was the latest.

## Attempts

The first attempt widened only the late side: the slave PMOS to 1.68 um, the master and second inverters' PMOS to 2.52 um, the line drivers' NMOS to 3 um, and the second clock inverter's NMOS to 6 um. The falling lines came 40 to 50 ps earlier, but the rising ones became the latest, at 307 to 342 ps, because the slave nodes now carried the wider driver gates through unchanged NMOS paths.

The second attempt also widened the slave NMOS and the master and second inverters' NMOS to 1.26 um, and skewed both clock inverters toward the edges the control section uses. The inverter on `bus` became 1.2/4.8 um, which keeps the 6 um of gate that `bus` carried, and the second became 6/3 um, which takes about 5 fF off `fine_clockb`. In the same kind of deck (schematic, ss) `fine_clockb` rose 94 ps and `fine_clock` fell 141 ps after `bus`, and every unit line switched 232 to 273 ps after it. The scratch walk of every tap step gave 273 ps at ss, 212 ps at tt and 162 ps at ff.

| Cell | Device | Before (um) | After (um) |
|---|---|---|---|
| `dqs_delay_fine_retime` | master inverter (`ximn`, `ximp`) | 0.84 / 1.68 | 1.26 / 2.52 |
| | second inverter (`xjmn`, `xjmp`) | 0.84 / 1.68 | 1.26 / 2.52 |
| | slave pass gates (`xtsn`, `xtsp`, `xtbn`, `xtbp`) | 0.84 / 0.84 | 1.26 / 1.68 |
| | line drivers (`xisn`, `xisp`, `xibn`, `xibp`) | 2 / 4 | 3 / 4 |
| control clock buffer | `fine_clockb` inverter (`xckbn`, `xckbp`) | 2 / 4 | 1.2 / 4.8 |
| | `fine_clock` inverter (`xckn`, `xckp`) | 4 / 8 | 6 / 3 |

The skewed inverter on `bus` moved the line's settled delays at ss by 1 ps at most and its rise less fall from 15.4 to 16.1 ps at code 0 and from 15.9 to 16.6 ps at code 8 (settled-edge table decks of codes 0, 7, 8, 15 and 16, schematic, before and after).
