# DQS delay line: multiplexer delay depended on the tap

With a NAND4 stage in the tap multiplexer, the delay through it depended on where the tap sat in the 4-high stack. At ss, tap 1 reached the output 66 ps later than tap 0 on rising edges, which made the coarse step uneven and the line non-monotonic. The multiplexer is now a tree of 2-input gates in which every stack is duplicated with its inputs swapped, so every tap sees the same path.
