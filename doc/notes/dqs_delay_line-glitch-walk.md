# DQS delay line: code walk

The walk (`benches/dqs_glitch_walk.py`, outside CI) loads codes into the line with the tree and its slicer loads, at eight phases of the strobe, counts clk0 edges against strobe edges and reports the shortest clk0 pulse. It has three sequences: single steps (0 to 127 and back), the wake-up scan (fine codes 0 and 4 of every tap, up and down) and a bisection inside taps 2, 9 and 15 with the coarse code moved one tap at a time between them, then down and up one tap at a time. The criterion is no lost or extra edge and no pulse under 400 ps.

| Corner | Sequence | Strobe edges | clk0 edges | Shortest high | Shortest low |
|---|---|---|---|---|---|
| ss | steps, 0 to 122 to 78 | 625 | 625 | 471 ps | 464 ps |
| ss | scan | 223 | 223 | 480 ps | 437 ps |
| ss | bisection, first version | 205 | 203 | 477 ps | 396 ps |
| ff | scan | 223 | 223 | 486 ps | 474 ps |
| ff | bisection | 244 | 244 | 480 ps | 442 ps |
| tt | scan | 223 | 223 | 494 ps | 456 ps |
| tt | bisection | 243 | 243 | 491 ps | 417 ps |

The walks ran on the final line, schematic. At ss the single-step walk was stopped after four of its six decks (codes 78 down to 0 were not walked) to leave time for the other corners, and at ff and tt only the scan and the bisection were run. The ff and tt walks pass, and every deck read back the code it loaded last. The bisection at ss was not run again after the fix.

The first version of the bisection jumped 7 and 6 taps between the bisected taps, which the sequencer never does, and lost one edge at each jump. The coarse code must move one tap at a time, and the sequence now does so. The downward walk one tap at a time gave low pulses of 395.6 ps at ss: a one-tap step shortens one pulse by a tap, and the longest tap at ss is 108.6 ps, so 400 ps can only be met with taps under 100 ps at ss. The short pulse is still a whole pulse, and the deserializer counts it, but the walk criterion fails at ss.
