# Slicer memory from the SR latch

The first slicer showed about ±9 mV of hysteresis at tt, because the threshold moved with the previous decision. The StrongARM outputs drove the top NMOS of each NAND stack, so their gate load depended on the state held in the latch. The outputs now drive the bottom NMOS, whose source and drain sit at ground in either state, and the hysteresis fell below 1 mV.
