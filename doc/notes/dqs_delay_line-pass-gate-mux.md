# DQS delay line: pass-gate tap multiplexer stalled at power-up

The first tap multiplexer put one transmission gate per tap onto a shared node. At power-up several select flops came up on together, the gates shorted taps to each other and the chain stopped toggling, so the select flops were never clocked and the line never recovered. The multiplexer now reads the taps through gate inputs only (a NAND per tap and a tree of 2-input gates), so the chain always runs and the selects settle to one-hot within a strobe cycle.
