# DQS delay line: control clock buffer too slow for the table slot

The control section now clocks on `fine_clock` and `fine_clockb`, a buffer pair on `bus`, instead of on `bus` and the fine node. With a 0.84/1.68 um first inverter and a 2/4 um second one, each driving about 20 fF of route, the blocks bench at ss stopped at the reduced description: code 104 was asked for and the register held 96 (`signoff sim` of the blocks bench at ss, schematic). The synchronizer's `sync2` rose 2.56 ns after `load`, after the next load of the deck had already begun at 2.5 ns, so the deck read the register before it took code 104. The inverters are now 2/4 um and 4/8 um, and the reduced description's decks read every code back at ss, with `sync2` at most 2.47 ns after `load` against 2.40 ns for the line before this change. The full table still fails at ss (the same `signoff sim` run): `sync2` rose 2.52 ns after the load of code 57, so code 58 read back as 57. The synchronizer takes `load` one to two strobe periods after it rises, plus its own clock-to-output into 34 fF, and the clock buffer adds about 0.1 ns to that, so the table's 2.5 ns slot no longer covers the slowest phase at ss. Either the control section takes its clocks with less delay from `bus` or the table decks give each load more time.
