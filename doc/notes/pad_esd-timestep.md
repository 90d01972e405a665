# Pad diodes and the transient step

The first pad cell used the kit's plain junction diodes (pw2nd and pd2nw). Their model puts a series resistance of about 1e-9 ohm behind an internal node, and with a driver and the channel on the pad ngspice cut the step to 1e-23 s at the first data edge and stopped with "timestep too small" on the diode, with the trapezoidal and the Gear method alike. The cell now uses the kit's ESD variants of the same junctions, which hold no internal resistance and carry the 1.1 ohm body as a resistor outside, with the area scaled so the pad keeps its capacitance. A 20 ns run of the transmitter, channel and termination then finished in 39 s.
