# Slicer memory at ff

The threshold of the slicer depended on its previous decision. The searches force a zero or a one in the cycle before each test, and the two thresholds differed by 2.6 mV at tt, 2.4 mV at ss and 6.6 mV at ff (blocks measurement at the lane's Vref, code 32, schematic), so at ff the threshold moved by about 3.3 mV either way with the last bit. The StrongARM outputs drove the set PMOS of the NAND latch directly, and the drain of that PMOS sits on q or qb, so its gate load on outm and outp followed the bit that the latch held. The outputs now drive one inverter each, and a second inverter drives the latch. The band is 0.04 mV at tt and 0.00 mV at ff (code 32, wide search of 0.04 mV resolution, schematic). With plain inverters the band at ss grew from 2.4 mV to 3.7 mV and the decision time at 20 mV from 169 ps to 241 ps, against 250 ps. Skewing the buffers for the falling StrongARM output, which sets the latch, brings ss to 1.25 mV and 211 ps (tt 161 ps, ff 150 ps).
