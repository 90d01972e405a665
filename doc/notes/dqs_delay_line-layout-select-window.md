# Delay line layout: coarse select outside its window

The drawn line of this floorplan is not yet the one that the lane and block benches simulate, because its extracted netlist loses strobe pulses when the coarse code changes at tt.

## What happens

A new code is taken into the register on the fall of `bus` (`sync2` rises), decoded (`cb` to the predecode NAND gates to `hi`/`lo` to the one-hot NOR), and each select flop `r_k` takes its `seld_k` on the fall of tap k+2. Both the select that turns off and the one that turns on must take the new value on the same strobe cycle, so the decode must settle either before the window of those falls or after it, never inside it. In the reduced decks of the block bench at tt (extracted, 16 taps), going from tap 0 to tap 1: `bus` fell at 11.06 ns, `sync2` rose at 11.28, `cb3` at 11.50, `lo1` fell at 11.72, `seld1` rose at 11.85, and tap 3, which clocks select 1, fell at 11.94 ns. Select 0 turned off on that cycle and select 1 turned on one cycle later, so no tap was selected for a period and `bus` missed a pulse. The synchronizer then missed the next `load`, and the register held the code after the one asked for (code 16 read as 24).

The window lies about 880 ps after the fall of `bus` at tt, 750 ps at ss and 880 ps at ff (one period, less the multiplexer's delay, plus three taps), while the decode took 790 ps at tt. It lands before the window at ff and after it at ss in the decks that were run, which is why only tt failed, but a decode that sweeps across the window between corners is not a design. On the schematic, with its estimated wire loads, the decode is fast enough to settle before the window at every corner.

## Why

| Net | Schematic estimate | Extracted, this floorplan |
|---|---|---|
| `sync2`, `sync2b` | none | 33.6, 34.1 fF (10.4 fF between them) |
| `cb3` to `cb6`, `cbb3` to `cbb6` | none | 8.8 to 13.0 fF |
| `hi0` to `hi3`, `lo0` to `lo3` | none | 34 to 46 fF |

The control section sits right of the multiplexer, 40 to 60 um from the slices whose NOR gates take `hi` and `lo`, and its register clocks run twice across it. Widening the predecode gates (0.84/0.84 to 1.26/2.52 um) took about 35 ps off and was kept.

## Next

The register, the predecode and the synchronizer go beside the slices, so that `hi` and `lo` are the slices' own lines and `sync2` stays inside one row, with a decode budget of about 450 ps at tt (600 ps at ss). Until then the block and lane benches simulate the schematic with its estimated wire loads, and the drawn line has its own configuration (`signoff/dqs_delay_line.toml`) for DRC, LVS, extraction and its range row.
