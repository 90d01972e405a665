# DQS delay line: pipelined coarse select and fine retiming

The predecode of a new code is now registered once more before it reaches the one-hot decode, and the fine code is retimed at the fine stage a period later, so the tap and the fine units are meant to change in the same low phase of the strobe.

## Design

| Step | Clock | Change after the fall of `bus` that clocks it |
|---|---|---|
| synchronizer (`sync1`, `sync2`) | fall of `bus` | `sync2` rises |
| code register (`cb0`..`cb6`) | rise of `sync2` | register and predecode (`next_hi0`..`3`, `next_lo0`..`3`) settle |
| pipeline register (`hi0`..`3`, `lo0`..`3`, `fine_code0`..`2`) | fall of `pipeline_clock`, the next fall of `bus` | one-hot selects `seld0`..`15` change between the select flops' windows |
| select flops (`sel0`..`15`) | fall of tap k+2 | new tap from the next rising edge |
| fine retiming (`fine0`..`2`, `fineb0`..`2`) | fall of `bus` a period after the pipeline register | unit lines switch before the first rising edge through the new tap |

Every code bit takes two falls of `bus` after `sync2` rises, so the first output edge that carries a new code leaves about 2.4 ns after `sync2` rises (2.32 to 2.47 ns measured at ff, computed from the edge schedule at tt and ss). The pins' valid window is unchanged: 0.5 ns to 3 ns after `load` rises.

The pipeline register sits beside the predecode gates in the control section, so its outputs take the drawn routes of the old predecode lines (34 to 46 fF), and the NAND gates drive 1.5 fF each. Its clocks come from a two-inverter buffer on `bus` (`pipeline_clockb`, then `pipeline_clock`). The fine retiming cell (`dqs_delay_fine_retime`) has one slave for each unit line, so `fine` and `fineb` both switch one gate after the clock. The code register uses one cell with the wide slave for all seven bits.

## Timing

Scratch decks (not kept) of the schematic with the first floorplan's wire loads (codes 40, 48, 40, 44, 48, 44, 40 under the tree root, one deck a corner). Times are after the fall of `bus` that clocks the synchronizer (t0). The pipeline register is clocked at t0 + 1000 ps and the fine retiming at t0 + 2000 ps. Clearance is from the select's change to the rise of the clocking flop's mid node (the next window) and from the fall of its tap (the last window).

| | tt | ss | ff |
|---|---|---|---|
| `sync2` rises | 297 to 326 ps | 363 to 397 ps | 237 to 261 ps |
| `cb` changes | 415 to 613 ps | 525 to 776 ps | 325 to 479 ps |
| predecode settles | | 638 to 842 ps (at most 478 ps after `sync2`) | |
| `hi`, `lo` change | 1294 to 1357 ps | 1384 to 1444 ps | 1237 to 1288 ps |
| `seld` changes | 1333 to 1449 ps | 1457 to 1551 ps | 1266 to 1364 ps |
| unit lines switch | 2195 to 2283 ps | 2249 to 2307 ps | 2152 to 2224 ps |
| clearance, coarse step up | 365 to 389, 559 to 583 ps | 186 to 238, 692 to 742 ps | 506 to 530, 431 to 454 ps |
| clearance, coarse step down | 175 to 378, 569 to 774 ps | on-coming select inside its window | 334 to 517, 443 to 627 ps |
| `cb` at `sync2` + 0.8 ns | 1.79 to 1.80 V | 1.67 to 1.71 V | 1.89 V |

The wake-up jump (44 to 48 and 48 to 44, a tap and four fine steps together) times as the coarse steps, with the unit lines inside the same windows. The read-back is met at every corner. The unit lines switch 152 to 307 ps after the fall of `bus`, so the 300 ps target is missed by 7 ps at ss on the rise of `fine2`.

At ss a downward step still loses a pulse: `seld5` rose 549 ps after the pipeline clock's `bus` fall, between the rise of `mid7` (513 ps) and the fall of `tap7` (584 ps), and the output held one level for 1.37 to 1.42 ns. The path from the fall of `bus` to `seld` is 457 to 551 ps at ss (149 ps to `pipeline_clockb`, about 250 ps through the flop and its 46 fF line, 90 to 110 ps through the NOR gate), against about 190 ps that would centre it. The shortest pulses were 370 ps at tt and 395 ps at ff, on one-tap downward steps with taps of 108 ps (tt) and 64 ps (ff).

## Failures met

- Clock buffer too weak (ss, first sizes): with a 0.42/0.84 um first gate the pipeline clock fell 233 ps after `bus`, and with a 0.84/2.52 um gate driving every complement pin the clock edges took about 450 ps, so the masters missed the predecode. The first gate is now 1.26/2.52 um and drives `pipeline_clockb` directly, which opens the slaves 104 to 149 ps after `bus` falls.
- Two output inverters in the pipeline flop put `hi` and `lo` 465 ps after `bus` at ss. One 3/6 um inverter after a 1.26 um slave gate brought that to 384 to 444 ps.
- Power-up stop (ss, deck with the 0.42/2.52 um clock gate): the output never toggled. A registered predecode can hold no select, or so many that the OR of the taps stays high, and then `bus` stops, the pipeline clock stops and the register can never be reloaded. Long-channel bleeders on the dynamic nodes were tried: the 20 um device gave 3.4 mA in the ss model, and 15 um devices loaded the master through their channels so that it settled at 0.88 V. They were taken out. The line is not safe at power-up until the pipeline holds a state that always selects exactly one tap (for example the coarse code itself, decoded after the register, which needs a faster decode than this one).

The glitch walk was not run on this design at any corner, because the ss decks above already lose pulses. `SLOT_NS` in the walk is unchanged at 3.5 ns: the register takes a new code at least 3.25 ns after the last one, more than the 2.4 ns that a code needs to reach the output.
