# Poly capacitance of the legs

The kit's `res_generic_po` carries no capacitance, so the 6 x 18.35 um strip of every leg was simulated without its roughly 15 fF to the substrate. Each leg now carries it as two estimated wire loads of 7.5 fF, one at each end of the strip, which adds about 105 fF at the transmit pad of a seven-leg driver and 37.5 fF at the receive pad from the five ODT legs. The DC calibration does not move: the codes stay at 27/20/27 at tt.
