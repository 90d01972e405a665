# Multiplier on the leg resistor

The first driver with m=7 instances measured 159 ohm instead of 34 ohm at tt. ngspice multiplied the leg transistors, which carry their own m, but left the nested res_generic_po call at a single resistor because it had none. The resistor line in both legs now carries m=1, and driver_merge_check() compares the merged driver with seven separate pairs at every corner so that the fault cannot return unnoticed.
