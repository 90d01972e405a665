# Vref DAC run time

The first Vref DAC was a 64-tap ladder with a PMOS tree decoder of 139 transistors. It met every figure, but ngspice evaluates the static decoder at each time step, so a 12 ns two-slicer bench took 17.8 s against 3.8 s without it, and the lane would have spent about two minutes on it. The DAC is now an R-2R ladder on poly with CMOS leg switches and an offset divider (24 transistors), which gives the same 60 to 92.5% range, steps of 8.0 to 9.8 mV and 2.6 to 3.8 mV of kickback.
