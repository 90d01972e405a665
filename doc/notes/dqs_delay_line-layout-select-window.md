# Delay line layout: coarse select outside its window

The drawn line of this floorplan is not yet the one that the lane and block benches simulate, because its extracted netlist loses strobe pulses when the coarse code changes at tt.

## What happens

A new code is taken into the register on the fall of `bus` (`sync2` rises), decoded (`cb` to the predecode NAND gates to `hi`/`lo` to the one-hot NOR), and each select flop `r_k` takes its `seld_k` on the fall of tap k+2. Both the select that turns off and the one that turns on must take the new value on the same strobe cycle, so the decode must settle either before the window of those falls or after it, never inside it. In the reduced decks of the block bench at tt (extracted, 16 taps), going from tap 0 to tap 1: `bus` fell at 11.06 ns, `sync2` rose at 11.28, `cb3` at 11.50, `lo1` fell at 11.72, `seld1` rose at 11.85, and tap 3, which clocks select 1, fell at 11.94 ns. Select 0 turned off on that cycle and select 1 turned on one cycle later, so no tap was selected for a period and `bus` missed a pulse. The synchronizer then missed the next `load`, and the register held the code after the one asked for (code 16 read as 24).

The glitch walk (`make walk EXTRACTED=build/extracted/dqs_delay_line.spice`, single steps from 0 to 127 and back, the wake-up scan and the bisection, loads at eight strobe phases) shows the same on the extracted line at every corner:

| Corner | Edges in | Edges out at clk0 | Shortest high, low |
|---|---|---|---|
| tt | 1372 | 1344 | 83.1, 323.1 ps |
| ss | 1366 | 1327 | 480.3, 35.2 ps |
| ff | 1369 | 1325 | 405.2, 451.6 ps |

The window lies roughly one period after the fall of `bus`, less the multiplexer's delay, plus three taps: about 880 ps at tt, where the decode took 790 ps. The line bench of the drawn line's configuration lost a code at ss as well (code 64 read as 56) and read every code back only at ff, where the decode is fastest, but at ff the walk's downward steps and jumps still lose edges. On the schematic, with its estimated wire loads, every deck reads back its codes at every corner.

## Why

| Net | Schematic estimate | Extracted, this floorplan |
|---|---|---|
| `sync2`, `sync2b` | none | 33.6, 34.1 fF (10.4 fF between them) |
| `cb3` to `cb6`, `cbb3` to `cbb6` | none | 8.8 to 13.0 fF |
| `hi0` to `hi3`, `lo0` to `lo3` | none | 34 to 46 fF |

The control section sits right of the multiplexer, 40 to 60 um from the slices whose NOR gates take `hi` and `lo`, and its register clocks run twice across it. Widening the predecode gates (0.84/0.84 to 1.26/2.52 um) took about 35 ps off and was kept.

## Next

The register, the predecode and the synchronizer go beside the slices, so that `hi` and `lo` are the slices' own lines and `sync2` stays inside one row, with a decode budget of about 450 ps at tt (600 ps at ss). Until then the block and lane benches simulate the schematic with its estimated wire loads, and the drawn line has its own configuration (`signoff/dqs_delay_line.toml`) for DRC, LVS, extraction and its range row.
