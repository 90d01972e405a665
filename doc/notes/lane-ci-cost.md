# Lane bench cost

The plan gives the lane bench 60 CPU-minutes for its three corners, about 17 of them for each transient. The transient is over that share.

| Run (schematic, one ngspice thread) | Simulated | Step cap | CPU |
|---|---|---|---|
| first lane, tt, before the code load was moved | 118 ns | 20 ps | about 17 min |
| tt, code 73, load at 12 ns, three tail words | 132 ns | 20 ps | 24.0 min |
| the same deck | 132 ns | 50 ps | 22.9 min |
| tt, code 28, strobe marker, three tail words | 134 ns | 20 ps | 22.8 min |
| ss, code 62, strobe marker, three tail words | 134 ns | 50 ps | 20.1 min |

The whole lane bench, reduced block measurements, byte-bench training and model included, ran through `signoff sim` with one simulation at a time: 27.6 CPU-minutes at tt (three tail words), 24.5 at ss (one tail word), 28.9 at ff and 26.7 at tt again (two tail words). The reduced block measurements alone, as `make parameters` runs them, took 3.9 to 4.8 CPU-minutes a corner.

The code load and the strobe marker put 16 ns in front of the data, because the strobe must run before `load` rises and the deserializer must stay in reset until the marker has passed the slicer clock. The 50 ps step cap moved no figure by more than 0.1% and saved 4%. Two tail words instead of three save about 3% and still pass 22 whole words (176 bits) to the comparison; one was too few for the energy window at ss. The delay line is the largest part of the deck (728 of about 2,070 transistors), and all sixteen taps switch on every strobe edge whatever the code, so the time step stays near 6 ps on average through the whole run.

With those savings a transient still takes about 20 CPU-minutes a corner, so the lane bench needs about 80 CPU-minutes for three corners, against 60. This stays open.
