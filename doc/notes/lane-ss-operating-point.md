# Lane operating point at ss

At ss (1.71 V, 125 C) ngspice found no operating point for the whole lane: Newton, gmin stepping, source stepping and its transient operating point all failed, with singular-matrix warnings on the body nodes of the DQS serializer's latch muxes. The shorter path-delay deck of the same circuit converged. Where ngspice reports that no operating point could be simulated, the bench now runs the deck again from power-up: every supply ramps from 0 V in 500 ps, Vref starts at its ladder value, and every other node starts at 0 V. The code load and the divider reset come after the ramp, as they would on silicon.
