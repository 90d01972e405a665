# DQS delay line: fine window with the floorplan's tap loads

The tap and mid nodes now carry the loads that the first floorplan's slice drew without a flop clock (3.4 and 4.4 fF), plus a clock stub of 1.0 fF on each for the select flop placed above the cell that clocks it. The fine nodes carry the same, plus 1.0 fF for the unit row, and `bus` carries 4.2 fF.

With those loads and the earlier units and chain cell, the fine window closed at ss. Every figure below is from a scratch deck of the settled-edge table function (`codes_job` on codes 8k, 8k+7 and 8 to 15, each read back), on the schematic.

| Corner, edge | Tap step, ps | Fine range, ps | Tap-boundary step, ps | Window margin, ps |
|---|---|---|---|---|
| ss, rise | 125.7 to 126.7 | 98.6 to 99.0 | 27.0 to 27.7 | −3.1 |
| ss, fall | 125.3 to 128.7 | 97.0 to 97.3 | 28.1 to 31.5 | −6.7 |
| ff, rise | 77.3 to 79.1 | 59.4 to 60.3 | 17.6 to 19.1 | 5.3 |
| ff, fall | 78.4 to 79.9 | 61.6 to 62.3 | 16.5 to 18.1 | 6.7 |

The tap grew from about 113 to 126 ps at ss, while the fine range, set by the units' own gate area, stayed near 98 ps. The line's rise less fall also drifted by 0.8 ps a tap at ff (0 ps at code 0, −14.3 ps at code 127), because the mid node now carries 1.0 fF more wire than the tap node and the falling taps came late.

The mid node's balancing PMOS was narrowed from 2.3 to 1.8 um, and every unit was lengthened by about 15% at the same split between the nodes (mid unit 0.78 and 0.86 um, tap unit 0.70 and 0.98 um). That was the first of the sizing attempts, and it was kept.

| Corner, edge | Tap step, ps | Fine range, ps | Tap-boundary step, ps | Window margin, ps | Worst rise less fall, ps |
|---|---|---|---|---|---|
| ss, rise | 124.1 to 125.3 | 112.3 to 112.7 | 11.8 to 12.6 | 11.4 | 17.5 |
| ss, fall | 123.4 to 126.8 | 110.3 to 110.6 | 12.9 to 16.3 | 8.5 | |
| ff, rise | 76.7 to 78.1 | 67.8 to 69.0 | 8.8 to 9.9 | 7.7 | −7.0 |
| ff, fall | 77.1 to 78.6 | 70.4 to 71.0 | 6.7 to 7.9 | 6.1 | |

The falling steps across taps 3, 7 and 11 are 2 to 3 ps longer than the others at ss, because each crosses from one NAND4 group of the multiplexer to the next. The fine ranges of the two edges differ by 2.1 ps at ss (rise larger) and 2.5 ps at ff (fall larger). Since any change of the split moves both corners the same way, the split was left as it was. The margins are then limited by the falling edge at both corners, 8.5 ps below the window at ss and 6.1 ps above it at ff, and a uniform scale of the units would trade one against the other by less than 1 ps.
