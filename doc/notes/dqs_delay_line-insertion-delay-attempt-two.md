# DQS delay line: code-0 strobe path, second attempt

The code-0 strobe path (receiver, line at code 0, tree, rising edges from the receive pad) must lie within 640 to 1040 ps at tt, ss, ff and at tt with the supply moved 5% either way. No change found here fits, so the netlists are unchanged. The closest candidate is 1098.5 ps at ss, 58.5 ps over the limit, and it needs a fine retiming that was not built.

## Where the delay grows

Each stage was timed from the 50% crossing of its input to that of its output, on the path for a rising and for a falling edge at the input. The decks are copies of the blocks bench's receiver, tree and code-0 table decks (clean-clone CI run of 39f327a, schematic) with the probes added. Their totals match the bench (ss line 849.8 against 849.84 ps, receiver 172.8 against 172.79 ps, tree 355.4 against 355.37 ps). Tt at 1.71 V and 1.89 V uses the tt deck with the supply changed and the tt ODT code.

Each row names the node that the stage drives. Its output edge alternates, so the rising-input column has falling outputs at `mid0`, `mx1_0`, `mx3_0`, `fine_mid` and `out_a`.

| Stage | Rising input, ss | Rising input, ff | Ratio | Falling input, ss | Falling input, ff | Ratio |
|---|---|---|---|---|---|---|
| Receiver, pads to `ampb` | 111.4 | 68.4 | 1.63 | 116.3 | 69.7 | 1.67 |
| Receiver, `out` | 61.4 | 39.7 | 1.55 | 55.2 | 32.1 | 1.72 |
| Cell 0, `mid0` | 66.6 | 37.2 | 1.79 | 65.4 | 42.9 | 1.52 |
| Cell 0, `tap0` | 58.0 | 40.4 | 1.44 | 57.7 | 32.0 | 1.80 |
| Select NAND2, `mx1_0` | 104.8 | 53.9 | 1.94 | 98.2 | 71.8 | 1.37 |
| NAND4, `mx2_0` | 112.0 | 70.8 | 1.58 | 122.6 | 56.2 | 2.18 |
| NOR2, `mx3_0` | 131.1 | 68.9 | 1.90 | 131.8 | 89.1 | 1.48 |
| NAND2, `bus` | 114.4 | 74.2 | 1.54 | 93.1 | 47.9 | 1.94 |
| Fine stage, `fine_mid` | 87.3 | 49.0 | 1.78 | 84.8 | 56.8 | 1.49 |
| Fine stage, `fine_tap` | 80.7 | 56.1 | 1.44 | 82.4 | 47.2 | 1.75 |
| Output, `out_a` | 53.1 | 28.9 | 1.84 | 53.2 | 35.7 | 1.49 |
| Output, `out` | 41.8 | 27.8 | 1.50 | 45.3 | 25.2 | 1.80 |
| Tree root, `mid` | 69.8 | 41.6 | 1.68 | 80.6 | 58.0 | 1.39 |
| Tree root, `root` | 89.3 | 65.9 | 1.36 | 105.2 | 54.0 | 1.95 |
| Split, `true` | 131.6 | 73.7 | 1.79 | 108.2 | 75.3 | 1.44 |
| Split, `clk0` | 64.0 | 41.6 | 1.54 | 57.1 | 25.6 | 2.23 |

Delays are in ps. At tt the line's stages give 650.8 ps in all.

Stages whose output is pulled down grow 1.7 to 2.2 times from ff to ss. Stages pulled up grow 1.4 to 1.6 times, because the NMOS loses more than the PMOS between ff at −40 °C and ss at 125 °C. The select NAND2 and the NOR2 pull down on the rising path, and the NAND4 and the last NAND2 pull down through their stacks on the falling path, so the multiplexer grows 1.73 times on the rising path. Trimming stages cannot close the gap on its own. Taking 338 ps off at ss while ff stays above 640 ps needs stages that grow 1.7 times or more, and only the pull-down halves of the stacked gates do.

## Candidates

Every candidate was run at all five conditions in the same decks. Path figures are receiver, line and tree on rising edges, in ps.

| Candidate | tt | tt, 1.71 V | tt, 1.89 V | ss | ff | ss/ff |
|---|---|---|---|---|---|---|
| As built | 1064.6 | 1158.4 | 989.1 | 1378.0 | 839.2 | 1.64 |
| A: receiver drives cell 0's second inverter, one output inverter | 977.5 | 1067.1 | 905.4 | 1255.6 | 777.2 | 1.62 |
| B: A with wider last multiplexer levels and split inputs | 952.6 | 1040.1 | 882.3 | 1217.2 | 760.2 | 1.60 |
| C: receiver as in A, fine units on a whole cell 0, `bus` drives the root, last levels and split as in B | 858.3 | 931.4 | 799.2 | 1098.5 | 683.1 | 1.61 |

In A the receiver keeps its first restoring inverter (0.6/1.8) as its output and its input pair is swapped, so the receiver still does not invert. The line's input drives only the second inverter of cell 0, and the 9.2 fF of receiver wire stands in for the mid node's dummy gates. `out_a` drives the tree root, and `out` goes. This takes three stages out of the path and leaves the control section as it is. The receiver's duty error at ff grows from 6.4 to 11.6 ps. Line rise less fall at code 0 is −14.7 ps at ss and −0.4 ps at ff.

B widens the last NAND2 to 2.4/4.8 um, the NOR2 to 1.32 um NMOS and 2.2 um PMOS stacks, and the split's true inverter and pass gate by 1.5 times. It takes 38 ps off at ss and 17 ps at ff. Line rise less fall at code 0 becomes +15.1 ps at ff, over the 12 ps limit.

C puts the fine units on cell 0's two nodes, so cell 0 is the fine stage, and the separate fine cell and both output inverters leave the path. It is the only form that comes near the window, but it is not usable as it stands. The unit lines are clocked from `bus`, and from cell 0 the selected tap lies up to about two strobe periods later at ss, so the lines switch at a phase of cell 0 that depends on the code. The fine and coarse parts of a new code would then reach the output on different edges. A fine retiming clocked from cell 0 and aligned with the select flops would be needed, and it was not built. In these decks the coarse step at ss stays 112 to 115 ps and the fine range 99 to 103 ps, with line rise less fall at −6.3 ps at ss and −4.9 ps at ff.

Three other forms made the rising path slower. Wider NMOS in the four multiplexer levels of the built line took the line from 849.8 to 854.9 ps at ss and from 507.4 to 526.5 ps at ff, because the larger inputs slowed the pull-ups ahead of them. On A, an inverter after each NAND4 with a NAND4 onto `bus` made the line 789.8 ps at ss on rising edges with rise less fall at +83 ps, as in the earlier trial recorded for the last levels. On C, narrower PMOS against wider NMOS in the last three levels (NAND4 stacks of 1.0 or 1.2 um against 2.4 or 1.6 um PMOS) brought the line's growth from ff to ss down to 1.58 to 1.63, but the line took 641 to 734 ps at ss against 605 ps, with rise less fall at +57 ps or more.

## What a fit needs

C still needs 58 ps less at ss and has 43 ps to spare at ff. To reach 1000 ps at ss and 670 ps at ff the path must grow at most 1.49 times from ff to ss, against 1.60 to 1.62 for every form tried. The growth comes from the pull-downs of the stacked multiplexer gates, so a 16-to-1 multiplexer of four stacked levels cannot stay on the code-0 path. A shorter multiplexer, or an input-select line whose code-0 path skips the chain, together with a fine retiming that follows the fine stage wherever it sits, is the next change to evaluate. None of the candidates was run through the blocks bench, the glitch walk or the lane.
