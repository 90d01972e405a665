# ZQ comparator kickback and offset

The first ZQ comparator was a StrongARM with a 20 x 2 um input pair, sized for offset. Its kick pulled both inputs from 0.9 V to about 0.68 V at each clock edge and they had not settled 3.5 ns later, and the decision at 2 mV of input was 2.9 ns and often wrong (tt, schematic, 8 ns clock). A static preamplifier with poly loads now carries the large pair, and the StrongARM sits behind it, so the kick no longer reaches the ZQ divider. The swap gates were widened from 1/2 um to 4/8 um so that the inputs settle within a clock.

With 40 uA in the preamplifier and a minimum-length latch, the offset over 30 mismatch instances was 2.7 mV (one sigma, tt), mostly from the latch, against about 1.5 mV for 1% of the leg at 3 sigma. The preamplifier pair went to 40 x 2 um at 20 uA a side with 24 kohm loads (gain about 9), and the latch devices to 0.5 um length, which gives 0.69 mV. The decision at 2 mV now takes 0.59 ns at tt, well inside the word clock.
