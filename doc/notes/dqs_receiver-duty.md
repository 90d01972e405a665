# DQS receiver: 34 ps duty error

The first receiver mirrored the diode current into the output branch at a ratio of 2, which made the output rise 34 ps sooner than it fell at tt. The ratio is now 1.5, the first restoring inverter has a wide PMOS that puts its trip point in the middle of the amplifier swing, and a wider tail keeps the delay under 150 ps at ss. The duty error is now below 6 ps at every corner.
