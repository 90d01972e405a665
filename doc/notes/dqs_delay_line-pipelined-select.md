# DQS delay line: pipelined coarse select and fine retiming

A new code is taken into the code register on a fall of `bus` (t0, `sync2` rises), and the four coarse bits of the register are taken once more into a pipeline register on the next fall of `bus` (t1). The predecode and the one-hot decode follow the pipeline register, so the selects change early in the low phase after t1, ahead of the sampling windows of the select flops. The fine code is held by a pipeline flop beside it and retimed at the fine stage on the fall after that (t2), so the new tap and the new fine code reach the output on the same edge. Every state of the pipeline register decodes to exactly one tap, which keeps `bus` running from power-up on.

## Design

| Step | Clock | Change |
|---|---|---|
| synchronizer (`sync1`, `sync2`) | fall of `bus` (t0) | `sync2` rises |
| code register (`cb0`..`cb6`) | rise of `sync2` | settles before t1 |
| pipeline register (`coarse3`..`6`, `coarseb3`..`6`, `fine_code0`..`2`) | fall of `bus` (t1) | predecode lines `hi0`..`3`, `lo0`..`3`, then one-hot selects `seld0`..`15` |
| select flops (`sel0`..`15`) | fall of tap k+2 | new tap from the next rising edge |
| fine retiming (`fine0`..`2`, `fineb0`..`2`) | fall of `bus` (t2) | unit lines switch before that edge |

The coarse pipeline flop (`dqs_delay_pipeline_flop`) has a static master and a slave of two clocked inverters, one from each side of the master, with a weak cross-coupled pair across them. The pair keeps the two slave nodes complementary while the clock stands still, so the four bits always name one tap. The slave's pull-downs are clocked by `pipeline_clockb`, one gate after `bus` falls, and its pull-ups by `pipeline_clock`, one gate later. The fine pipeline flops are the dynamic select flop cell.

| Gate | N / P (um) | Drives |
|---|---|---|
| `pipeline_clockb` inverter, input `bus` | 1.26 / 2.52 | four slave clock pull-downs (3 um), the next inverter, 4 fF |
| `pipeline_clock` inverter | 1.26 / 2.52 | four slave clock pull-ups (3 um), masters, fine pipeline flops, the next inverter, 8 fF |
| `pipeline_clockb_late` inverter | 0.84 / 1.68 | masters, fine pipeline flops, 8 fF |
| pipeline master | pass 0.84 / 0.84, inverter 0.84 / 1.68, keeper 0.42 | |
| pipeline slave | clocked inverters 3 / 3 with a shared 3 / 3 clock device each side, pair 0.42 / 0.42 | output inverter |
| pipeline output inverters (`coarse`, `coarseb`) | 2 / 4 | two predecode gates, 2 fF |
| predecode NAND (`hi`, `lo`) | 6 (series) / 6 | 34 to 46 fF line, four decode gates |
| decode NOR (`seld`) | 1.26 / 2.52 (series) | select flop |
| fine line drivers | 2 / 4 (unchanged) | unit lines |

The only load that the pipeline adds to `bus` is the gate of the 1.26/2.52 um `pipeline_clockb` inverter, which takes `bus` itself so that the coarse path loses no time. The synchronizer and the fine retiming cells clock on `fine_clock` and `fine_clockb`, the buffer pair on `bus` that the fine stage provides, so the fine nodes carry none of the control section's clock load. The new nets are `coarse3`..`6`, `coarseb3`..`6` and `pipeline_clockb_late`, and `hi0`..`3`, `lo0`..`3` keep their names and their drawn wire loads as the predecode gates' outputs. The timing tables below come from decks in which every control flop still clocked on `bus` and its complement, before the fine stage was rebuilt with its own buffer pair and a faster multiplexer, so on the present line the synchronizer and the retiming take their clock about two gates later and the select windows lie later against `bus`.

## Timing

Scratch decks of the schematic with the first floorplan's wire loads under the tree root (codes 40, 48, 40, 44, 48, 44, 40, loaded at eight strobe phases), one deck a corner. 40 to 48 and 44 to 48 are one-tap upward steps, 48 to 40 a downward step, 48 to 44 the wake-up jump (a tap down and four fine steps up) and 40 to 44 and 44 to 40 fine steps. The first load of the tt deck, from the power-up code to 48, is a six-tap jump and is left out. Times are after the fall of `bus` named in the first column.

| | From | tt | ss | ff |
|---|---|---|---|---|
| `sync2` rises | t0 | 296 to 326 ps | 364 to 398 ps | 237 to 261 ps |
| `cb` changes | t0 | 415 to 464 ps | 526 to 711 ps | 325 to 439 ps |
| `cb` at `sync2` + 0.8 ns | | 1.76 to 1.80 V | 1.64 to 1.71 V | 1.87 to 1.89 V |
| `coarse`, `coarseb` change | t1 | 196 to 341 ps | 233 to 423 ps | 164 to 270 ps |
| `hi`, `lo` change | t1 | 262 to 441 ps | 322 to 543 ps | 210 to 349 ps |
| `seld` changes | t1 | 324 to 481 ps | 397 to 601 ps | 248 to 377 ps |
| unit lines switch | t2 | 194 to 284 ps | 249 to 349 ps | 152 to 224 ps |

Clearance of each select's change from the sampling windows of its select flops (a window opens at the rise of mid k+2 and closes at the fall of tap k+2):

| | tt | ss | ff |
|---|---|---|---|
| downward step, on-coming select before its window | 296 to 298 ps | 113 to 115 ps | 448 ps |
| downward step, off-going select before its own window | 268 to 269 ps | 83 to 84 ps | 415 to 416 ps |
| downward step, off-going select after the on-coming window opens | no, 161 to 162 ps before | yes, 54 to 56 ps after | no, 329 to 330 ps before |
| upward step, off-going select before its window | 240 ps | 39 to 56 ps | 400 to 408 ps |
| upward step, on-coming select before its window | 504 ps | 366 to 386 ps | 611 to 619 ps |
| after the last window of the cycle before | 445 to 707 ps | 544 to 891 ps | 342 to 560 ps |

The first output edge that carries a new code leaves 2.28 to 2.47 ns (tt), 2.33 to 2.53 ns (ss) and 2.32 to 2.50 ns (ff) after `sync2` rises. After an upward step or a fine step it is within 3.3 ps (tt), 14.5 ps (ss) and 1.4 ps (ff) of the settled delay. After a downward step it is not: 12 to 30 ps short at tt and 2 to 4 ps short at ff, and at ss it is the late edge of the select flop described below. The pins' valid window is unchanged, 0.5 ns to 3 ns after `load` rises.

At ss the downward step still fails. The on-coming select rises 113 to 115 ps before its window opens, but a select that rises that late leaves the select flop's master only partly charged through its 0.42 um PMOS gate, and the select flop's output followed 370 to 406 ps after its tap fell, against about 165 ps otherwise. The off-going select had turned off 70 to 106 ps before, so one cycle had no tap: the 48 to 40 step left a 293 ps high pulse and the wake-up jump (48 to 44) lost a pulse. With a rising select the real setup of the select flop at ss is therefore about 150 to 200 ps before the rise of its mid node, and the path from the fall of `bus` to `seld` (397 ps at ss) would have to reach about 320 ps with today's multiplexer. A multiplexer 150 to 250 ps faster moves every window that much later against `bus`, which gives the ss downward step 265 to 365 ps and the upward step's off-going select 190 to 300 ps, and more at tt and ff.

The unit lines switch 249 to 349 ps after t2 at ss, so the 300 ps aimed at is missed by 49 ps on the rise of `fineb2` (the 308 ps rise of `fine2` too).

## Power-up

Decks of the same line and source (codes 40, 48, 40 loaded at 2.3, 7.55 and 12.3 ns), one started from `.ic` values and one from the free operating point, at ss and ff. The `.ic` deck starts with every select flop off, `sel` and `hi`, `lo` at the levels that select no tap, both nodes of every pipeline slave high and the register's slave nodes low, which settle to code 80 (ss) and 87 (ff).

| Deck | First output rise | Selects then | Codes read back and selected |
|---|---|---|---|
| ss, `.ic` | 1.95 ns | tap 0 from 1.0 ns | 80, then 40 (tap 5), 48 (tap 6), 40 (tap 5) |
| ss, operating point | 0.96 ns | tap 0 | 80, then 40, 48, 40 |
| ff, `.ic` | 1.08 ns | several at 1.0 ns, tap 0 from 2.3 ns | 87, then 40, 48, 40 |
| ff, operating point | 0.65 ns | all sixteen at 0.1 ns, tap 0 from 2.3 ns | 87, then 40, 48, 40 |

In every deck the pipeline slaves resolve within the first nanosecond, the select flops take the decoded tap on the first strobe edges, `bus` runs and every code is loaded and selected.

## Glitch walk

`make walk` on the schematic with the first floorplan's wire loads (single steps 0 to 127 to 0, the wake-up scan's jumps, the bisection, loads at eight strobe phases). The first table is this attempt's line before the fine stage was rebuilt, with the old multiplexer.

| Corner | Strobe edges | clk0 edges | Shortest high | Shortest low | Result |
|---|---|---|---|---|---|
| ss (1.71 V, 125 °C) | 1366 | 1326 | 23.4 ps | 325.7 ps | fail |
| tt (1.8 V, 25 °C) | 1373 | 1371 | 503.7 ps | 325.9 ps | fail |
| ff (1.89 V, −40 °C) | 1373 | 1373 | 494.2 ps | 400.7 ps | pass |

At ss the lost edges (40 in all) come from one-tap downward steps and downward wake-up jumps, one each, and from the first load of a deck, a jump of many taps from the power-up code, which now reaches the taps inside the walk's counted window because the code takes a strobe period longer than before. No upward step loses an edge. Two decks end with a code other than the last one loaded (79 for 78, 76 for 72), because a lost edge makes the synchronizer miss a load. The 23.4 ps high glitch comes from a downward wake-up jump (tap 9 to tap 8 with fine 0 to 4), where the on-coming select flop switches while its tap is already high, and the 325.7 ps low pulse from the one-tap downward step from tap 3 to tap 2. Both are the select flop setup failure above.

At tt the two lost edges are the first loads of two decks, jumps of many taps from the power-up code; every step and jump walked there kept its edges. The shortest pulses at tt are lows on downward steps: 375 to 390 ps on one-tap steps (a tap of about 108 ps off a half period), 335 ps on a downward wake-up jump (tap 9 to tap 8, fine 0 to 4) and 325.9 ps on the bisection's one-tap downward steps with fine code 3. At ff the walk passes, and its shortest pulse, 400.7 ps, is a one-tap downward step of the bisection with taps of about 64 ps, against 395 ps in the first attempt. A one-tap downward step shortens one low pulse by about a tap, so the 400 ps criterion needs taps under about 100 ps at the corner walked.

### On the rebuilt line

The same walk on the line with the rebuilt fine stage and multiplexer (commit 4cd3367, schematic, one simulation at a time, the counted window opened after the first load had passed the pipelined select):

| Corner | Strobe edges | clk0 edges | Shortest high | Shortest low | Result |
|---|---|---|---|---|---|
| ss (1.71 V, 125 °C) | 1389 | 1386 | 463.0 ps | 373.9 ps | fail |
| tt (1.8 V, 25 °C) | 1391 | 1389 | 482.4 ps | 177.4 ps | fail |
| ff (1.89 V, −40 °C) | 1391 | 1391 | 471.9 ps | 445.5 ps | pass |

At ss the three lost edges are in the bisection's second deck, and the shortest low is a one-tap downward step of the single-step walk. At tt one edge is lost in each of the last scan and bisection decks, and the 177.4 ps low pulse is on the downward single steps from 34 to 0. A walk at ss on commit 065fe23, with the 4 um output PMOS and the window opening 2 ns earlier, kept 1363 of 1366 edges and gave a 195.9 ps high pulse on the downward single steps. The walk passes at ff and is recorded as failed at tt and ss.

## Failures met

- Pass-gate slave with the pipeline clock buffered twice (ss): both slave pass gates open only when the second clock gate falls, about 260 ps after `bus`, for the node that rises. `seld` changed 533 to 703 ps after t1.
- Ratioed slave (a cross-coupled pair pulled down on one side by the first clock gate): the other side rises only through the pair's PMOS after the first has fallen, and strong enough PMOS devices slow the write. `seld` changed 467 to 668 ps after t1 at ss.
- Latch nodes driving the predecode gates directly: the slave nodes carried 24 fF and `seld` changed 553 to 620 ps after t1 at ss.
- Clock pair from `bus` and `fine_a` (one inverter on each): the inverter on `fine_a` fell 330 ps after `bus`, because `fine_a` lags `bus` by a gate and the slave pull-ups load it. It also loaded the datapath's node, and was taken out.
- Masters clocked only by the late gates with a 0.42 um pass gate: the register's change reached the master node after t1 at ss (the keeper held it until the third gate), so the slave wrote late. The master pass gate is now 0.84 um.
- Fine line drivers widened to 3/6 um: the unit lines switched 289 to 366 ps after t2 at ss, later than with 2/4 um, because the slave node then drives the wider gate through its 0.84 um pass gates. The drivers stay 2/4 um.
- Decode NOR with a 1.26 um pull-up and a 4 um predecode pull-down: the on-coming select rose 421 ps after t1 at ss and the downward step lost a pulse.

## First attempt

The first attempt registered the predecode (`hi`, `lo`) itself, with `seld` changing 457 to 551 ps after t1 at ss, so the on-coming select of a downward step changed inside its window and a pulse was lost. A registered predecode can also power up selecting no tap or several, which stops `bus` and with it every clock of the control section.
