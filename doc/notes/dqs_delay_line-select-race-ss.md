# DQS delay line: select flops sampled in different cycles at ss

A code step changes two select flops, one for the tap that is dropped and one for the tap that is taken. Each flop is clocked by a falling tap further down the chain, so the two sample the decode about one tap apart. If the decode changes between those two edges, the flops take the new code in different cycles.

The first time this showed, the path from a falling tap through the multiplexer, the synchronizer, the register and the decoder took 1060 ps at ss. On an upward step both taps stayed selected for one cycle, and one rising edge came out a tap early (rise less fall of -131 ps on code 24 at ss). Clocking the synchronizer from `bus` and widening the last multiplexer levels brought the path to 900 ps, and then a downward step (code 40 to 39) left no tap selected for a cycle and one output pulse was lost at ss.

Select k is now clocked by the fall of tap k+2 instead of tap k+1, which moves the sampling edges of the taps next to the selected one a tap later, clear of the decode change at ss, tt and ff. The flop still changes before tap k rises again (about 360 ps after tap k falls at ss, against 500 ps). The synchronizer output stage and the coarse register bits were also widened. A short deck of upward and downward steps across a tap boundary (codes 46 to 49 and back, 40 to 39 and back) now gives every edge at ss and ff without a lost or doubled pulse.
