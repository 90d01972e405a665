# Delay line layout: second floorplan

The line is drawn again by one script, `layout/dqs_delay_line.py`, in three rows of one template: the multiplexer row, the chain row and the flop row. The 18 tap slices and the fine stage, drawn as a nineteenth slice with its units, stand at the left; the last multiplexer gate sits under the fine stage with the two clock buffers that `bus` drives, and the control follows to the right. Every figure below is Magic's extraction (capacitance only, coupling included) from `signoff extract signoff/dqs_delay_line.toml dqs_delay_line`.

## Failures met

The first DRC run, on commit accac32, failed two rules. m1.2 (3 in KLayout, 8 in Magic) was an 85 nm gap on track 9 where the last fine bit of the pipeline register met the first coarse bit. m2.2 (10 in KLayout, 60 in Magic) came from the short risers to the decode lines, where a via1 and a via2 stood 400 nm apart on a 200 nm riser and left 55 nm notches between their pads. Risers are now as wide as the via2 pad (280 nm), and the coarse bit's input segment starts 280 nm in (commit 00ae874, clean in both decks).

Three LVS runs failed on the working tree between commits 00ae874 and 5a127f1:

- After the tap moved from track 0 to track 1, the output cell still took its input on track 0, so the output inverter's gates were a net of their own (1 NMOS gate and 1 PMOS gate at 138.49, 7.2 um) and `fine_tap` lost a load. The output cell now takes its input on the tap's track.
- Staggering the NAND4 input tracks from one end cut the mirrored NAND4 of each group off its far drops, because a mirrored gate meets its drops in the reverse order (nets of 4 NMOS gates and 1 PMOS gate at 35.265 and 92.865 um, `mx1_0` to `mx1_15` unmatched, in two runs). Each input's span now comes from the positions it must reach in both orientations.

## Wiring loads reworked from the extraction

The first extraction (commit accac32) loaded the nodes more than the first floorplan had:

| Net | accac32 | 7ec4749 |
|---|---|---|
| tap 2 to 15 | 5.89 fF | 4.33 fF |
| mid 2 to 15 | 4.89 fF | 3.71 fF |
| `fine_mid`, `fine_tap` | 21.91, 27.64 fF | 12.45, 13.05 fF |
| `mx1_0` to `mx1_15` | 9.57 to 11.87 fF | 10.01 to 10.64 fF |
| `mx3_0`, `mx3_1` | 16.89, 14.04 fF | 14.89, 14.91 fF |
| `pipeline_clock` | 33.84 fF | 26.43 fF |
| `sync2` | 40.40 fF | 22.26 fF |

Most of the tap and mid load was gate poly and li running the full row height to the 0.42 um flop devices at the rails, and the tap track beside the VSS rail. Devices now stand against the middle line with an 800 nm gap between NMOS and PMOS, and the tap and mid tracks are one track further from the rail. The fine units' gate tracks were on track 0 (beside the rail) for the tap units and track 5 for the mid units; they are now on tracks 4 and 7, equally far below and above the middle line, with the code lines on tracks 1 and 10. The two fine nodes now differ by 0.6 fF, as a tap node and a mid node do.

The first-level wires differed by their neighbours and gate-strip lengths. Their NAND4 inputs now run between two VDD shields, and each track is as much shorter as its gate strips and drop are longer. The third-level wires were of equal length but loaded 16.89 and 14.04 fF, partly through 4.9 fF of coupling on adjacent tracks. They now run 2.1 um apart, and the turn of `mx3_1` is lengthened by `MX3_TRIM` (35 um), which was set from the extraction. `pipeline_clock` coupled 6.2 fF to `pipeline_clockb` across one empty track, and about 1.1 fF to each coarse flop's slave nodes, and the register clocks ran beside the VSS rail. These tracks were moved apart.

The pipeline clocks (26 to 29 fF) stay well above the schematic's estimates (4 and 8 fF), because the seven flops of the pipeline register span 96 um of the multiplexer row with their clocks on through tracks.
