# Delay line: fine units on the extracted line

The codes that hold every tap step and fine range (8k and 8k + 7 for the 16 taps, and 8 to 15) were timed as settled edges on the extracted line of commit 55cda49, in scratch decks under `build/scratch` that load the netlist of `signoff extract` through `NEWEL_EXTRACTED`. The largest step at ss is 20.5 ps on the falling edge, not the 12 ps aimed at, and no change of the units' gate lengths brings it there without a negative step at ff.

| Figure, ps | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|
| Tap step, smallest to largest | 120.3 to 126.4 | 120.0 to 125.7 | 74.8 to 78.2 | 74.4 to 77.6 |
| Fine range F | 110.1 to 110.5 | 104.9 to 105.5 | 68.7 to 69.3 | 70.3 to 71.1 |
| Step at a tap boundary | 10.2 to 16.0 | 14.5 to 20.5 | 5.7 to 9.0 | 3.9 to 7.1 |
| F above the largest tap less 25 ps | 8.8 | 4.2 | 15.5 | 17.7 |
| F below the smallest tap | 9.8 | 14.4 | 5.5 | 3.3 |

The line's rise less fall is 17.2 to 30.6 ps at ss (30.6 ps at code 127) and at most 9.6 ps at ff. At ss it grows by about 0.5 ps a tap, and the fine range adds 5 ps at fine code 7, so it exceeds 25 ps at 12 of the 38 codes timed, from code 31 on.

## Why the units cannot centre the falling edge

The falling edge's fine range grows 1.48 times from ff to ss, and the tap 1.61 times, so the falling F sits near the bottom of its window at ss and near the top at ff. Each group of unit gates was lengthened by 25% in turn in the extracted netlist, and the fine range of tap 1 timed (codes 8, 15 and 16):

| Gates lengthened 25% | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|
| mid unit NMOS (0.78 um) | +6.9 | +7.2 | +4.8 | +5.4 |
| mid unit PMOS (0.86 um) | +3.9 | +7.9 | +1.9 | +5.8 |
| tap unit NMOS (0.70 um) | +4.9 | +5.4 | +3.2 | +4.6 |
| tap unit PMOS (0.98 um) | +8.4 | +2.3 | +6.3 | +1.4 |

No group moves the falling F more than 1.64 times as much at ss as at ff, and the one that does (the tap unit's PMOS) moves the rising F 3.7 times as much. Raising the falling F by 8 ps at ss raises it by about 5 ps or more at ff, where it is 3.3 ps below the smallest tap. With the mid unit's PMOS 24% longer (1.07 um) the falling step at tap 1 is 6.9 ps at ss, but at ff the falling F is 76.3 ps against a 75.1 ps tap, a step of -1.2 ps. The lengths are left as drawn, where both edges keep at least 3.3 ps inside their window at ss and ff.

The rising tap steps themselves spread by 6.1 ps at ss, which takes that much from the 25 ps window. The rising steps into taps 3, 7, 11 and 15 and from tap 3 to tap 4 are 3 to 5 ps longer than the others on the drawing (1 to 3 ps on the schematic), so the multiplexer paths differ by position. A window with room for the falling edge needs those paths evened out, or a fine stage whose falling edge tracks the tap over corners.

## Schematic against the drawing

With every wire estimate set from this extraction in a copy of the schematic that is not committed, that copy's taps are 2 to 4% faster than the drawing's: 117.2 to 121.8 ps rising at ss against 120.3 to 126.4, and 73.2 to 76.1 ps at ff against 74.8 to 78.2. Its fine ranges agree within 3 ps, and its code-0 delay is 31 ps shorter at ss (973.4 against about 1004 ps) and 21 ps shorter at ff (586.3 against 607.3 ps).
