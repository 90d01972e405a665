# DQS delay line: code-0 strobe path, third attempt

The code-0 strobe path (receiver, line at code 0, tree, rising edges from the receive pad) must lie within 640 to 1040 ps at tt, ss, ff and at tt with the supply moved 5% either way. This attempt evaluated an input-select coarse line in place of the tap multiplexer, and candidate C of the second attempt with the clock that its fine retiming needs. No form fits the window at all five conditions with the line's rise less fall and the receiver's duty error held, so the netlists are unchanged. The closest form that holds the line's rise less fall is the input-select line with NAND2 cells and wide tied devices in their stacks, at 1068.4 ps at ss (28.4 ps over) and 673.1 ps at ff (33.1 ps to spare), with a coarse step of 103 ps at ss against today's 113 ps.

Every figure here is from the schematic, in scratch decks that copy the blocks bench's receiver, tree and code-0 table decks of the second attempt (CI run of 39f327a, whose netlists equal the current ones) with probes added. Tt at 1.71 V and 1.89 V uses the tt deck with the supply changed. As in the blocks bench, the path is the sum of three decks: the receiver from the channel with the line and tree root as its load, the line from the strobe bus to its output under the tree root, and the tree with its slicer loads. For the input-select line the line deck drives the strobe bus with a 2/4 inverter, because the 16 entry gates are too heavy for the bench's 1/2 inverter. Timing the receiver deck straight through the line gives 6 to 17 ps less than the sum (1061.6 ps at ss and 667.3 ps at ff for the form of the per-stage table), and the figures below are the sums unless said otherwise.

## Input-select line

The strobe bus runs past 16 entry gates, each a NAND2 of the strobe and its one-hot select. The chain has 16 cells of two NAND2 gates. The first gate of cell k takes the output of cell k+1 and the entry gate k, and the second gate inverts it with its other input tied high. Cell 15 takes a tied-high input. Unselected entry gates sit high, so every cell above the selected one idles with its output high and the strobe turns down the chain from the selected cell. Code k enters at cell k counted from the output, so code 0 passes the entry gate, cell 0, the fine stage and one output inverter before the tree root. The fine stage is a copy of a cell with its entry input tied high and the seven units of the built line on each of its two nodes. The receiver is the built one with its output stage widened to 2.4/6.2 um to drive the bus.

```
* line gate, switching input a next to the output
.subckt dqs_line_gate a b y vdd vss
* 3.2/2.4 um gates with the estimated wires give a 113 ps step at ss, as today
xna y a s vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xnb s b vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends

* line cell, entry e, above from the next cell up
.subckt dqs_line_cell e above x y vdd vss
* Both gates are the same, so each edge passes one pull-down and one pull-up and the rise and fall steps match.
xfirst above e x vdd vss dqs_line_gate
xsecond x vdd y vdd vss dqs_line_gate
* wires, estimated for a 6 um cell pitch
cwire_x x vss 3.25f
cwire_y y vss 3.25f
.ends

* entry gate
.subckt dqs_line_entry strobe sel e vdd vss
* 2.4 um stacks keep the falling entry fast. The 2.2 um PMOS holds the line's rise less fall at ff.
xna e strobe s vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnb s sel vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpa e strobe vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xpb e sel vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
cwire_e e vss 2.0f
.ends
```

The decks add an estimated 20 fF on the strobe bus, a 1/2 inverter on the bus for the select retiming clock and a 1/2 inverter on the output for the fine retiming clock, each with 5 fF on its output. The fine stage's second node drives the 3/4.8 output inverter, which is 2.2 um wider than a cell's next input. The selects come from a static decode of the code pins, so the decks time the path and the steps but no code change.

### Per-stage delays

The table follows a rising edge at the pad (ps). Each row names the node that the stage drives. The bus, `x0`, `xf`, `out`, the root and `clk0` rise, and the others fall.

| Stage | tt | tt, 1.71 V | tt, 1.89 V | ss | ff | ss/ff |
|---|---|---|---|---|---|---|
| Receiver, pads to `ampb` | 94.2 | 100.4 | 89.1 | 124.6 | 76.8 | 1.62 |
| Receiver, strobe bus | 126.6 | 137.5 | 117.7 | 150.4 | 103.4 | 1.45 |
| Entry gate, `e0` | 57.8 | 67.3 | 50.4 | 84.4 | 38.4 | 2.20 |
| Cell 0, `x0` | 77.5 | 84.4 | 71.9 | 93.4 | 64.5 | 1.45 |
| Cell 0, `y0` | 36.9 | 40.9 | 33.5 | 51.2 | 27.0 | 1.90 |
| Fine stage, `xf` | 72.2 | 78.6 | 66.9 | 85.7 | 61.8 | 1.39 |
| Fine stage, `yf` | 54.4 | 60.8 | 49.6 | 74.3 | 41.0 | 1.81 |
| Output, `out` | 47.0 | 51.8 | 43.1 | 57.4 | 37.2 | 1.54 |
| Tree, `mid` | 52.0 | 55.3 | 49.3 | 69.8 | 41.6 | 1.68 |
| Tree, `root` and trunk | 79.0 | 86.1 | 73.4 | 90.0 | 66.7 | 1.35 |
| Split, `true` | 95.6 | 103.1 | 89.6 | 131.6 | 73.7 | 1.79 |
| Split, `clk0` | 53.3 | 59.2 | 48.5 | 64.0 | 41.6 | 1.54 |
| Path | 846.4 | 925.3 | 783.0 | 1076.8 | 673.8 | 1.60 |

| Line figure | tt | tt, 1.71 V | tt, 1.89 V | ss | ff |
|---|---|---|---|---|---|
| Coarse step, ps | 87.6 | 96.3 | 81.2 | 112.9 | 69.6 |
| Cell rise less fall, ps | 0.08 | 0.10 | 0.09 | 0.13 | 0.09 |
| Fine range over a step | 0.89 | 0.87 | 0.91 | 0.86 | 0.93 |
| Range, code 0 to 127, ps | 1391.7 | 1526.5 | 1284.0 | 1789.6 | 1110.7 |
| Line rise less fall at codes 0, 120, 127, ps | −7.0, −5.8, +2.8 | −5.1, −3.6, +6.1 | −8.2, −6.9, +1.0 | −0.1, +1.9, +10.7 | −12.3, −11.0, −2.2 |
| Receiver rise less fall, ps | +12.5 | +16.6 | +8.9 | −1.3 | +13.2 |

The coarse step is today's and every tap is the same cell, driven and loaded alike. The line's rise less fall stays within 25 ps at ss, and at ff it reaches −12.3 ps at code 0, 0.3 ps past the limit. The receiver's duty error is not held. The built receiver gives +5.2, +6.5, +3.9, +1.3 and +6.4 ps at the same conditions, and the wider output stage on the bus adds up to 10 ps.

### Why it misses

The window allows the path to grow 1.625 times from ff to ss, and this form grows 1.60 times. The entry gate and the second gate of each cell pull down through stacks on the rising path and grow 1.8 to 2.2 times, while the receiver's bus stage, the first gates and the output pull up and grow 1.4 to 1.55 times. At 1.60 the path fits only if ff lands between 640 and 651 ps, and no trim that was tried moves the path along that ratio. The bus costs 100 ps at ss and 70 ps at ff in the receiver against the built line's input, which lifts the whole path without changing its growth much.

These trims were run at ss and ff (path at ss and ff, ps).

| Form | ss | ff | ss/ff | Line rise less fall, ss and ff, ps |
|---|---|---|---|---|
| NAND2 cells as above | 1076.8 | 673.8 | 1.60 | −0.1, −12.3 |
| Bottom devices of the cell gates 6.4 um, select device of the entry gate 4.8 um | 1068.4 | 673.1 | 1.59 | +6.6, −5.1 |
| Entry PMOS 1.8 um | 1063.8 | 665.5 | 1.60 | −14.8, −21.0 |
| Entry NMOS 3 um, PMOS 2.2 um | 1071.6 | 672.2 | 1.59 | −19.4, −23.8 |
| Cell gates 4.8/3.6 um, longer units | 1057.4 | 646.5 | 1.64 | +2.7, −13.5 |
| Cell gates 6.4/4.8 um, entry 3/2.6 um, longer units | 1057.2 | 647.5 | 1.63 | −4.6, −18.0 |
| Second gate of each cell an inverter (2.4/3.2 um), entry 2/1.4 um, units 0.95 times as long | 1031.0 | 650.4 | 1.59 | +12.0, +6.4 |

The bottom device of each cell gate carries the tied input or the static entry for every cell but the selected one, so it can be wide without loading the strobe path, and the select device of the entry gate likewise. With them at 6.4 and 4.8 um the stacks pull down faster, the step falls to 103.2 ps at ss and 64.7 ps at ff, and the path grows 1.587 times. At tt, 1.71 V and 1.89 V this form gives 845.5, 923.5 and 782.9 ps, and its line rise less fall over codes 0, 120 and 127 lies between +6.6 and +20.6 ps at ss and between −5.1 and +5.2 ps at ff. Its receiver's rise less fall is the same as above. Larger cell gates shorten the step (103.5 ps at ss, 58.2 ps at ff) and pull more of the path into the stacks, so the growth rises. Only the form with an inverter as each cell's second gate fits the window, at all five conditions (tt 812.7, tt at 1.71 V 887.3, tt at 1.89 V 753.5, ss 1031.0, ff 650.4 ps, or 643.5 ps at ff when timed through the receiver deck). Its cells are not symmetric, though, and a rising step takes 102.3 ps against 90.1 ps for a falling one at ss (66.1 against 54.2 ps at ff). The line's rise less fall grows by 12 ps a cell and reaches +224.5 ps at code 127 at ss. Wider NAND2 PMOS (3.2 um) and a narrower inverter NMOS (2.0 um) moved the difference to between −4.8 and +8.4 ps a cell at ss and between −0.2 and +8.4 ps at ff, but never within the 0.8 ps a cell that 15 cells and the 12 ps limit allow at both corners at once. The split process corners were not run.

### Retiming the selects

The selects would be taken by one flop bank clocked on the fall of the strobe bus, so every entry gate changes while the strobe is low at its input and no entry starts a runt pulse. Edges already in the chain decide the rest. When the entry moves up, the old entry stops and the cells in between idle high, so the output gets one low phase longer by the change. When the entry moves down by d cells, the first gate of the new entry passes the new strobe and the edges still in flight from the old entry together, so the output's next high phase is d steps longer. That stays one pulse only while d steps are shorter than the low phase, about 3 cells at ss, so larger downward moves would have to be split or made with every entry off for two periods while the chain drains. The fine code has to change on the first edge through the new entry, which reaches the fine stage up to 1.9 ns after the bus at ss. A flop beside each entry that passes an update token down with that edge could give the fine retiming its clock. None of this control was built.

## Candidate C with a fine retiming clock on cell 0

In C the fine units sit on cell 0, so the unit lines must switch from a clock taken off cell 0 and the selects must follow the same edge down the chain. A 1/2 inverter with 5 fF on its output was placed on `tap0` as the clock input. The select flops of tap k already clock from tap k+2, so aligning them means taking their data from a token that the cells pass on with that edge. The token chain was not built.

| Change on C (ps) | ss | ff | ss/ff | Tree true against complement, ss and ff, ps |
|---|---|---|---|---|
| C as in the second attempt | 1098.5 | 683.1 | 1.61 | −8.4, +0.5 |
| Clock input on `tap0` | 1106.8 | 690.0 | 1.60 | −8.4, +0.5 |
| Clock input, split's true inverter and pass gate 1.5 times again | 1107.0 | 694.4 | 1.59 | −11.3, +0.2 |
| Clock input, split's true NMOS 1.6 times (3.04 um) | 1074.1 | 672.0 | 1.60 | −35.1, −13.8 |
| Clock input, split's true NMOS and pass PMOS 1.6 times | 1083.3 | 676.9 | 1.60 | −21.6, −8.5 |
| Clock input, receiver inverter 1.5 times (0.9/2.7 um) | 1093.3 | 674.1 | 1.62 | −8.4, +0.5 |

The clock input adds 8.3 ps at ss and 6.9 ps at ff at code 0, so C with its retiming needs 66.8 ps less at ss while keeping 50 ps at ff. That needs a change that saves at least 1.34 times as much at ss as at ff. The split's true NMOS does (32.7 against 18.0 ps), but the true node then falls 35 ps ahead of the complement at ss, past the 15 ps limit. Widening the pass PMOS with it brings the skew to −21.6 ps and gives back 9 ps, and the tree's fall then lags its rise by 59 ps at ss. Widening the whole split loads the root as much as it gains. The receiver's restoring inverter saves more at ff (15.9 ps) than at ss (13.5 ps) and raises the receiver's rise less fall at ss from 2.0 to 10.2 ps. C therefore misses by at least 34 ps at ss even with a tree that breaks its skew limit. These changes were run at ss and ff only, and with code 0, 7 and 8.

## What a fit needs

Both forms end at a growth of 1.59 to 1.61 from ff to ss, against 1.625 for the window, so even when placed perfectly they leave at most about 10 ps at each end, which extracted wiring can take. A fit with 20 ps at each end needs the path to grow at most 1.55 times. In the input-select line that means an entry gate and cells whose pull-downs on the rising path do not pass a stack while the rise and fall steps still match, and a receiver that drives the bus without giving up its duty. In C it needs a split whose true and complement nodes both speed up without loading the root. Neither the input-select forms nor the C changes were run through the blocks bench, the glitch walk or the lane.
