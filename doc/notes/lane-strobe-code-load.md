# Strobe code load in the lane

The first lane pulsed `load` from 1 to 2 ns, but at tt the strobe first reaches the delay line at about 5.5 ns, so the load synchronizer never clocked and the strobe-domain register kept the state of the operating point. The lane's 0 errors then came from a wide eye, not from the code asked for.

The lane now holds `load` high for one 125 MHz word clock (12 to 20 ns) from a 100 ohm source with 60 ps edges, as the logic would drive it, after the strobe has run for several periods and before the deserializer leaves reset at 24 ns. At the end of every run the bench reads the register (`cb0` to `cb6` inside the delay line, the coarse bits Gray-coded) and every tied code bus at the ports of the blocks that use it, and prints the code read from each and `dqs_code_error`, the number of bits that differ from the codes asked for.

In the tt run with code 73 (schematic, `build/dev/lane_a`), every bus read back as asked and `dqs_code_error` was 0. That run also showed that the operating point can already hold the code on the pins, because the code latch is transparent while `load` is low: the slicer clock kept the same phase across the load. A right code at the end of a run therefore proves the state, but not that the load fired; the ss run from power-up, where the first lane came up with code 96 for 62, is the case that exercises it.
