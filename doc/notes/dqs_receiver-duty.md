# DQS receiver: 34 ps duty error

The first receiver mirrored the diode current into the output branch at a ratio of 2, which made the output rise 34 ps sooner than it fell at tt. The ratio is now 1.5, the first restoring inverter has a wide PMOS that puts its trip point in the middle of the amplifier swing, and a wider tail keeps the delay under 150 ps at ss. The duty error is now below 6 ps at every corner.

## Under the delay line's load

The receiver bench first loaded the receiver with two tap inputs and terminated the pads with 48 Ω resistors. With the lane's own load in their place (the ODT legs at the code nearest 48 Ω, and the delay line with the tree root behind it) the rise came 7.2, −5.0 and 14.2 ps after the fall at tt, ss and ff (receiver bench deck, schematic), and the strobe duty stack reached 33.7 ps at ff in the clean-clone CI run, against 30. The 1/2 output inverter was too small for the delay line's input. A 2/4 stage gives 4.2, 0.3 and 5.7 ps under the same load, at 2 to 6 ps more delay (169 ps rising at ss). A wider NMOS in the first inverter was tried as well and spread the corners further (−20.1 ps at ss).
