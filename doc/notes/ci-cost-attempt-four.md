# CI cost: fourth attempt

The clean-clone `.ci/run` of 4afb628 took 32.4 minutes on 8 cores and 205.2 CPU-minutes, against 30 and 150. Its decks print their own processor time, and in the clean-clone run of 3ed5f1f the largest parts were the settled-edge delay tables (1525 to 1791 CPU-seconds a corner), the lane transients (804 to 1136), the reduced block descriptions that the lane makes at each corner and the finger-lost fault makes twice at ss (about 550 each), and the receiver deck that each of those eight measurements runs (68 to 107 CPU-seconds in the runs of this attempt).

## What was kept

| Change | Run | Effect |
|---|---|---|
| The receiver deck loads the receiver with the delay line's first cell, the idle select flop that it clocks, cell 1 and the tap 0 select, with the line's own wire loads on `in`, `mid0` and `tap0`, in place of the whole line and the tree root | the tt receiver deck of the CI run of the bypass trial below, both ways side by side without bypass; `make training-check` at ss against the committed ss set | 7 CPU-seconds against 87. The receiver's delay moved by +0.007 ps rising and +0.002 ps falling at tt and +0.010 ps at ss, and by 0.06 ps at most over the nine parameter sets |
| The transmit edge deck loads the DQ serializer's complement output with a disabled driver, as the lane does, and gives all four transmit figures, so the second deck, with a wire on that output, is gone | `driver_edges` at tt and ss, both loads, scratch runs | driver rise and fall +0.16 and +0.14 ps at tt, +0.48 and +0.50 ps at ss; the strobe's high less low time moved by under 0.001 ps. One deck of 20 to 40 CPU-seconds less in each of the eight measurements |
| The receiver and tree decks run beside the delay line's decks | CI runs of 0c1f321 and 4a170a0 | the table decks start with the bench instead of after the receiver deck |

The model parameter sets were made again (`make model-sets`, schematic). Over the nine sets, the driver edges moved by up to 0.65 ps, the receiver by up to 0.06 ps and the expanded delay tables by up to 0.8 ps, the last because the sets had been made before the table decks moved to 6.5 ns slots. The byte bench's cases pass on the new sets.

## What was tried and not kept

**Device bypass.** ngspice's `bypass` option skips the evaluation of a device whose terminal voltages have moved less than the tolerances since the last iteration. On a 20 ns delay-line deck at tt (three runs each way, side by side) it took 13% off the processor time with the same number of time points and iterations, and moved the timed edges by 0.007 ps. On the first 30 ns of the tt lane deck it took 23% off. The whole tt lane deck, run to its end both ways, then showed the fault: the operating point that ngspice found with bypass put Vref at 0.92 V instead of 1.32 V, and Vref was still 1.17 V at 100 ns, so the eye's threshold moved from 1.321 to 1.114 V, the eye width fell from 0.88 to 0.76 UI and the sampling offset moved from −15.8 to −64.2 ps. A clean-clone CI run with bypass on every deck (a branch commit on b9b686c) failed the driver rows at ff (pull-up −6157 Ω, pull-down 3890 Ω) and the sampling-offset agreement at tt (56.6 ps), and took 37.8 minutes and 222.0 CPU-minutes on a machine that other work was sharing. Bypass is not used in any deck.

**Step control.** On the same 20 ns deck, against a 5 ps step cap, the 10 ps cap puts the first code's edges 0.9 ps late, a 15 ps cap 2.1 ps and a 20 ps cap 3.7 ps. Letting the truncation error set the step (a 50 ps cap with `trtol` of 1 or 2, or a 15 or 20 ps cap with `trtol` of 4 or 3) put the edges 2.0 to 4.9 ps late for 1500 to 2200 time points, against 2299 with the 10 ps cap, which is no better than a plain cap of the same cost. The cap stays at 10 ps.

**Fewer simulations at once.** The same deck run 1, 4, 8, 12 and 16 times side by side on the 8 cores took 37 to 40, 35 to 46, 48, 52 to 53 and 59 to 61 CPU-seconds each, and the machine finished 8.7 to 8.8 decks a minute at 8, 8.6 to 8.9 at 12 and 7.8 at 16. A 64-code table deck at tt took 941 CPU-seconds on the day of these runs, about half of its run with nothing beside it and the rest beside nine other simulations, against 762 to 896 CPU-seconds a deck in the CI run of 3ed5f1f. The machine's own speed moves the processor time of a run by more than its neighbours do. With two simulations a bench, sign-off runs 9 to 12 simulations at once for most of its time, where a run costs about 8% more than at eight, so a limit on simulations across the benches was written for this but dropped before it ran in CI.

**Three simulations a bench.** The clean-clone `.ci/run` of 0c1f321 let each bench run three simulations at once instead of two, so that the lanes' reduced descriptions would finish sooner. Up to eighteen simulations then ran side by side, and the delay tables took 2296 to 2490 CPU-seconds a corner and the lane transients 1062 to 1459, against 1772 to 1847 and 901 to 1206 in the run of 4a170a0 below with two a bench on the same day. The run took 37.6 minutes and 263.8 CPU-minutes, and CI went back to two simulations a bench.

## Result

The clean-clone `.ci/run` of 4a170a0 (the kept changes, two simulations a bench) exited 0 in 35.0 minutes on 8 cores and 224.3 CPU-minutes, with the same figures as the run of 0c1f321 and within 0.2 ps of those of 3ed5f1f. Its decks took:

| Part | tt | ss | ff |
|---|---|---|---|
| delay table, two decks of 64 codes (CPU-seconds) | 1822 | 1772 | 1847 |
| the rest of the blocks bench | 130 | 113 | 267 |
| lane transient | 1079 | 901 | 1206 |
| lane's reduced strobe decks | 576 | 499 | 617 |
| the rest of the lane bench | 203 | 167 | 231 |

The finger-lost fault's two parameter sets at ss took 537 and 572 CPU-seconds, and the faults 307 seconds of wall time after the benches. The same decks ran slower on the day of these runs than in the CI run of 3ed5f1f (the ss lane transient 901 against 804 CPU-seconds, a table deck 876 to 947 against 762 to 896), so the run's total does not show the decks that were saved. A second clean-clone run of the same code (10bd176, which adds only a comment) gave the same figures and took 35.5 minutes and 243.1 CPU-minutes, its blocks bench's decks 2262 to 2542 CPU-seconds a corner against 1885 to 2114.

What remains is the work that the rows need. The 128 settled codes a corner need at least six strobe periods each, because the next code must not be taken before the timed fall, and a 64-code deck of the 908-transistor line takes about 900 CPU-seconds at a 10 ps step. The three lane transients need about 1000 CPU-seconds each. Every model parameter set needs the reduced block description, about 450 CPU-seconds at ss, and CI makes five. The budget stays open under `dqs-table-time` and `lane-bench-cost`.
