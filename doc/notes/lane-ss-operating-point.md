# Lane operating point at ss

At ss (1.71 V, 125 C) ngspice found no operating point for the whole lane: Newton, gmin stepping, source stepping and its transient operating point all failed, with singular-matrix warnings on the body nodes of the DQS serializer's latch muxes. The shorter path-delay deck of the same circuit converged. Where ngspice reports that no operating point could be simulated, the bench now runs the deck again from power-up, with only the DQ receiver's supplies on at the operating point and the other supplies ramping from 0 V in 500 ps. A first version ramped every supply and started Vref from its ladder value, but while the core supply was still low the input switch's cal gate shorted Vref to the pad, and Vref then spent the whole run recovering (1.0 V rising to 1.16 V against 1.21 V). With the receiver on from the start, Vref holds within 6 mV of its ladder value.
