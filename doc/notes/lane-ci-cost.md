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

## Where the transient's time goes

The tt lane deck of the clean-clone CI run was run again for 36 ns and 50 ns, six ngspice runs side by side with one thread each, with parts taken out one at a time. These cut decks only locate the cost and are not benches of the project.

| tt lane deck, 50 ns | CPU (s) |
|---|---|
| as the lane runs it | 670 |
| channel ladder replaced by 1 Ω resistors | 319 |
| delay line replaced by a wire | 469 |
| the three disabled complement drivers and their pads removed | 607 |
| `reltol=2e-3` | 530 |
| `method=gear` | 781 |

ngspice's own count over the first 36 ns shows why the channel costs so much: 5841 time points with the ladder against 2381 without it, at about 3.8 Newton iterations a point, and 76% of the time goes into loading the device equations. The ladder's loss networks hold the step near 6 ps wherever an edge travels on any of its four lines, so the transistors are evaluated at that step for the whole run. The delay line is the second cost, as the earlier note found.

## What was changed

| Change | Effect on the tt transient (whole lane bench through `signoff sim`, two simulations at a time, machine shared) |
|---|---|
| 18 words of PRBS7 in place of 24 | 17 whole words compared (136 bits against the 127 of the row), 106 ns simulated in place of 130 |
| `trtol=14`, twice ngspice's default truncation-error factor | transient 20.3 minutes of wall time against 27.2 with the default, Td +1.6 ps and sampling offset +1.8 ps, eye height and energy within 0.1% |
| `reltol=2e-3`, tried and not kept | 20.5 minutes, Td +1.5 ps and sampling offset +2.0 ps |

Each pair of figures compares two runs of the same deck, codes and words, at tt. Sign-off now runs one simulation a group in each bench (`NEWEL_JOBS=1`), and the blocks bench runs at a lower priority, so the three lane transients, the longest runs, are not slowed by the delay table's decks.

The clean-clone `.ci/run` of commit 2d83a3d, with these changes and the receiver bench at a 10 ps step cap, took 29.8 minutes on 8 cores and 140.6 CPU-minutes, within the 30 minutes and 150 CPU-minutes. The lane transients started about 3 minutes into the sign-off and took 13 to 18 minutes of wall time, and the planted faults took 6 more, most of it the two trainings at ss of the finger-lost fault, which each make a parameter set first.
