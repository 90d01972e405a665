# Strobe tree under the real slicer load

The pair splits were first sized for 8 fF of slicer clock pins, but each StrongARM slicer with its deserializer inverter carries about 35 fF on each of clk and clkb. With the dummy loads raised to match and the split outputs widened four times, the tree's rise/fall skew grew to 28 ps at tt and 76 ps at ss, because the quarter buffers now drove slow edges into the splits' skewed inverters. Widening the split's inner devices made it worse. Doubling the tree buffers at the same PMOS to NMOS ratio restored sharp edges and brought the skew to 6, 18 and 13 ps at tt, ss and ff.
