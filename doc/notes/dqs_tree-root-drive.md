# DQS tree: skew after the quarter buffers were removed

The quarter buffers were removed so that the root drives all eight splits through the tree wires, which took about 100 ps off the strobe path at ss. The root now switches faster, and the splits, sized for the slower edge of the quarter buffers, then passed a rising clk 36 ps later than a falling one at ss. The root was doubled to drive the whole tree (12 um NMOS, 34.4 um PMOS), and the true-path NMOS of the split was widened from 1.0 to 1.25 um. The true-complement skew is now 4.5 ps at ss, and the clk and clkb rising edges, which clock the two slicers, are within 0.2 ps at ss and 12.5 ps at ff.
