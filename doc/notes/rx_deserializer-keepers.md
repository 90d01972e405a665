# Deserializer keepers

The divide-by-4 did not toggle at tt because its weak keepers (0.42/0.5 um) held the master node against the pass gate and the minimum inverter that fed it. The fight is between a series PMOS path and a keeper NMOS of similar strength. The 1 GHz flops are now dynamic, since no node holds for more than half a clock, and the 250 MHz output register holds its state without keepers for 2 ns.
