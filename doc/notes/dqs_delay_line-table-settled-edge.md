# Delay table: timed edge not settled

The table decks loaded a code and timed the first output rise that came 1.0 ns after the register took it (`sync2` rising). On the extracted line of the first floorplan that edge still carried an old or partial fine code, because the unit lines switched 564 to 782 ps after the fall of `bus` that clocks the fine flops, after the next rising edge had passed. In decks on that line at ss, under the tree root, code 7 gave 801 ps on that edge against a settled 860 ps, and code 8 read 812 ps against a settled 928 ps, so the table showed a false step of −48 ps between them.

## Settled edges

Each code is now timed on the fifth output rise after `sync2` rises and on the fall after that rise. The pipelined line puts a new code on the third rise after `sync2` (about 2.4 ns at ss), so these are the third rising and falling edges of the new code. The deck also times the rise and fall one period earlier, and the table fails, naming the code, when either pair is further than 1 ps from one strobe period apart. The register is read back at the timed fall, and the table fails when the next load rose before that fall.

| Slot timing | Value | Reason |
|---|---|---|
| `load` rise to `sync2` rise | at most 2.5 ns | drawn register clock wiring at ss |
| `sync2` rise to the timed fall | at most 5.2 ns | 4.5 periods after the first rise behind `sync2`, which follows it by less than half a period, and up to a tap more when the load moves the line a tap up |
| slot, `load` rise to the next `load` rise | 7.7 ns | the next load must not reach the synchronizer before the timed fall |

The next load has to wait for the timed fall because the synchronizer's flop moves the output edge that it is clocked on: in a tt deck on the schematic the fall on which `sync1` took a new `load` came 0.9 to 1.0 ps late, and the edge right after `sync2` rose moved by up to 2.1 ps.

## On the schematic

The full table at tt on the schematic (four decks of 32 codes, two simulations side by side) against the table of the 1.0 ns edge:

| Figure | 1.0 ns edge | Settled edge |
|---|---|---|
| largest step, both edges | 13.86 ps | 12.23 ps |
| smallest step, both edges | 1.87 ps | 1.93 ps |
| range | 1287.8 ps | 1290.7 ps |
| worst rise less fall | 15.1 ps | 12.9 ps |
| largest change of a code's delay | | 1.4 ps rising (code 80), 2.0 ps falling (code 16) |
| CPU time of the table | 431 s | 1217 s |

On the schematic the new code is on the output from the second rise after `sync2`, and the two timed edges of every code agreed within 0.05 ps. The decks keep only the nodes that they measure (`save`), which took 3% off a tt deck. A 12.5 ps step cap would save about 12% more but moved the delays by up to 7.6 ps against a 2 ps reference, against 4.9 ps with the 10 ps cap, so the cap stays at 10 ps. The slot is three times the old 2.5 ns, and the table's cost grew with it.
