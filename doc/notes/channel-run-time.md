# Channel run time

The first ladder put a five-branch skin network on each line and a four-branch dielectric network on each capacitance of every 20 ps cell. It had 4633 equations and took 94 s for 110 ns at a 5 ps step with only the outputs saved. Each section now holds two LC cells that share one set of loss networks, with the loss tangent doubled on the second cell's capacitance, which gives 2533 equations and 36 s for the same run while the cells stay at 21 ps.
