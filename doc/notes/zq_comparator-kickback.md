# ZQ comparator kickback and offset

The first ZQ comparator was a StrongARM with a 20 x 2 um input pair, sized for offset. Its kick pulled both inputs from 0.9 V to about 0.68 V at each clock edge and they had not settled 3.5 ns later, and the decision at 2 mV of input was 2.9 ns and often wrong (tt, schematic, 8 ns clock). A static preamplifier with poly loads now carries the large pair, and the StrongARM sits behind it, so the kick no longer reaches the ZQ divider. The swap gates were widened from 1/2 um to 4/8 um so that the inputs settle within a clock.

With the first preamplifier (20 x 2 um pair, 12 kohm loads) and a minimum-length latch, the offset over 30 mismatch instances was 2.7 mV (one sigma, tt), mostly from the latch, against about 1.5 mV for 1% of the leg at 3 sigma. The preamplifier pair went to 40 x 2 um at about 15 uA a side with 24 kohm loads (gain 6.8 at tt, 5.5 at ss and 8.0 at ff, DC operating point), and the latch devices to 0.5 um length, which gives 0.72 mV at tt, 0.84 mV at ss and 0.79 mV at ff. A 2 mV decision now takes 0.53 ns at tt and 0.67 ns at ss, well inside the word clock.
