# Slicer precharge at ss

With an 8 um input pair and 0.42 um precharge devices, xp and xn reached only 1.3 V by the next rising clk edge at ss, and the slicer failed to follow a ±20 mV input. The trim capacitors and the input-pair drains put about 40 fF on each node, which half a clock cannot charge through a minimum PMOS. The fix was 2 um precharge devices on xp and xn and 1.5 um on the outputs.
