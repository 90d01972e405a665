# DQS tree: rising and falling delay differed by 77 ps

With PMOS twice as wide as NMOS in the buffers, the tree passed a rising edge 58 ps later than a falling one and the complement output 77 ps later. The buffer output PMOS was widened to 2.9 times the NMOS, and in the split the true-path NMOS was narrowed and the pass-gate PMOS widened until both inner nodes switch together. The skews are now within 15 ps at every corner.
