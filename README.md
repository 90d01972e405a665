# NEWEL

NEWEL is the DQ/DQS data slice of a DDR4-style memory-controller PHY at 2 Gb/s per pin on
SKY130, 1.8 V ±5%, −40 to 125 °C. It holds one byte of training logic in SystemVerilog, a C++
behavioural model of the lane, and one DQ with its differential DQS built and simulated as
transistors: an 8:1 latch-mux serializer and a 34 Ω pseudo-open-drain driver, a coupled channel
model of controller package, board and DRAM package, 48 Ω termination to VDDQ, a Vref ladder, two
StrongARM slicers clocked on the rising and falling edges of the delayed strobe, and a 1:4
deserializer for each slicer. The strobe passes a receiver, a delay line of 16 coarse taps with 8
switched-load fine steps and a buffer tree for eight slicer pairs. The logic trains every code of
the byte on the model, and the transistor lane runs on the codes that it finds for pin 0. The
pads are described for board simulation by an IBIS file and an AMI receiver built from the model,
the logic goes through the stock OpenROAD flow, and `doc/datasheet.md` is the user guide.

```
 logic 16b@125M ─ RTL 2:1 @250M ─8b─> tx_serializer 8:1 ─> tx_driver (7 PU + 7 PD legs, ZQ code) ─ pad_esd
                        channel: controller package ─ board ─ DRAM package (coupled RLGC, aggressor DQ beside)
 DQ  pad_esd ─ rx_odt ─ rx_input_switch ─┬─ rx_slicer (rise, own trim) ─┐
                       rx_vref_dac ──────┴─ rx_slicer (fall, own trim) ─┴─ rx_deserializer 2 x 1:4 ─8b─> FIFO ─ RTL 1:2 ─ logic
 DQS_t, DQS_c: one serializer each (1010, 0101) ─ drivers ─ channel ─ rx_odt ─ dqs_receiver ─ dqs_delay_line (16 x 8) ─ dqs_tree (8 pairs)
 ZQ: replica leg ─ zq_comparator (input swap) ─ logic
```

## Results

The figures in the table come from `signoff sim signoff/newel.toml BENCH --corner CORNER` for the `blocks` and `lane` benches and from `python3 benches/logic.py` on commit e90c994, and for the `slicer` bench on commit 9c37eec (its decks and the slicer have not changed since), at the three locked corners: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C). These are the benches and corners that `signoff run` runs. The block and lane benches simulate the schematic netlists, the delay line with the wire loads of the first floorplan's extraction (see Delay line), so every transistor figure is from the schematic. Each lane run sends 18 words of PRBS7 and compares every whole word received after start-up. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed. The model's margin is an estimate from its statistical eye with ±4 ps of correlated sinusoidal jitter at 475 MHz through the tree's transfer at Td and 2 ps rms of random jitter on each of DQ and DQS.

| Figure | Specification or own limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 at every corner | lane, schematic | 0 | 0 | 0 |
| Bits compared (PRBS7, whole words) | at least 127 | lane, schematic | 136 | 128 | 136 |
| Receive-pad eye height, mV | at least 250 at ss, extracted | lane, schematic | 606 | 567 | 653 |
| Receive-pad eye width, UI | at least 0.55 at ss, extracted | lane, schematic | 0.880 | 0.811 | 0.927 |
| Energy, pJ/bit | at most 48 at tt | lane, schematic | 17.3 | 17.0 | 18.7 |
| Model eye width, UI |  | lane, model | 0.911 | 0.910 | 0.911 |
| Model eye width less transistors, % | at most 20 | lane, model against schematic | 3.5 | 12.2 | 1.7 |
| Td, receive pad to slicer clock at the trained code, ps | own row, 750 to 1300 | lane, schematic | 1284 | 1778 | 1295 |
| Td in the model, ps |  | lane, model | 1296 | 1788 | 1305 |
| Sampling offset of pin 0, transistors and model, ps | own row, model less transistors within 25 | lane, schematic and model | −4.5, 3.5 | −18.0, −7.6 | 5.3, 7.6 |
| Code bits read back that differ | own row, 0 | lane, schematic | 0 | 0 | 0 |
| Pin 0's DQS code from the logic |  | lane, logic on the model | 21 | 29 | 53 |
| Full training, word clocks | at most 2048 | blocks, logic on the model | 1210 | 1252 | 1502 |
| Wake-up training, word clocks | at most 256 | blocks, logic on the model | 180 | 180 | 220 |
| DQS code of the full training and of the wake-up |  | blocks, logic on the model | 21, 21 | 29, 29 | 52, 52 |
| Td at the full training's and the wake-up's code, ps | own rows, 750 to 1300 | blocks, model on the corner's parameters | 1296, 1296 | 1788, 1788 | 1295, 1295 |
| Trainings ended in error | own row, 0 | blocks, logic on the model | 0 | 0 | 0 |
| Timing margin at an estimated 1e-12, UI | stretch, at least 0.25 | blocks, model estimate | 0.799 | 0.781 | 0.769 |
| AMI eye width at 1e-12 with the returned jitter, UI | | lane, AMI receiver on the model | 0.790 | 0.806 | 0.764 |
| AMI eye width less transistors, % | stretch, at most 15 | lane, AMI receiver against schematic | 10.3 | 0.6 | 17.6 |
| Channel loss at 1 GHz, dB | 3.8 to 4.2 | blocks, schematic | 4.00 | 4.00 | 4.00 |
| Driver pull-up, ohm | 30.6 to 37.4 | blocks, schematic | 34.0 | 34.2 | 33.8 |
| Driver pull-down, ohm | 30.6 to 37.4 | blocks, schematic | 34.2 | 34.2 | 34.7 |
| ODT, ohm | 43.2 to 52.8 | blocks, schematic | 47.6 | 47.9 | 47.4 |
| Pull-up, pull-down, ODT code of the block search, at which the ohms above are taken | design range 10 to 57 | blocks, schematic | 27, 20, 27 | 51, 51, 51 | 20, 12, 20 |
| Pull-up, pull-down, ODT code from the logic, which the lane runs on | design range 10 to 57 | blocks, logic on the model | 27, 21, 27 | 51, 51, 51 | 20, 13, 20 |
| Delay line largest step, both edges, ps | at most 25 at ss, extracted | blocks, schematic | 12.1 | 17.2 | 10.2 |
| Delay line smallest step, both edges, ps | at least 0, extracted | blocks, schematic | 9.9 | 12.7 | 7.5 |
| Delay line range, ps | at least 600 at ff, extracted | blocks, schematic | 1399 | 1792 | 1115 |
| Tap step over fine range, smallest and largest |  | blocks, schematic | 1.139, 1.159 | 1.127, 1.176 | 1.120, 1.169 |
| Fine window margin, ps |  | blocks, schematic | 10.2 | 7.5 | 7.0 |
| Line rise less fall, worst code, ps |  | blocks, schematic | 9.0 | 19.8 | 3.4 |
| Strobe duty stack, ps | own row, at most 30 | blocks, schematic | 22.8 | 25.6 | 22.2 |
| Tree true against complement skew, ps | own row, at most 15 | blocks, schematic | 8.6 | 4.5 | 2.2 |
| Reduced strobe description against the full table, ps | own row, at most 10 | blocks, schematic | 0.59 | 0.54 | 0.77 |
| Code-0 strobe path: receiver, line, tree, ps |  | blocks, schematic | 134, 651, 280 | 173, 850, 355 | 108, 507, 224 |
| Code-0 strobe path, ps | 640 to 1110 in the plan | blocks, schematic | 1065 | 1378 | 839 |
| ZQ comparator offset, one sigma of 30, mV | own row, at most 1.5 | blocks, schematic | 0.72 | 0.84 | 0.79 |
| Slicer offset after trim, worst of 30 samples, mV | at most 10 | slicer, schematic | 2.21 |  |  |
| Slicer offset before trim, sigma of 30 samples, mV | reported | slicer, schematic | 5.10 |  |  |
| Logic bench failures, unknown outputs after reset | 0, 0 | logic, model and Icarus | 0, 0 |  |  |

The strobe path was rebuilt for drawn wiring (Delay line, below), and the lane and both trainings centre on the same run at every corner. At tt and ff that run puts Td at 1.28 to 1.30 ns on the schematic line (lane on e90c994). At ss, and at tt on the drawn line, the code-0 strobe path is past the start of the run centred near 1.29 ns (1378 ps at ss, blocks on e90c994, schematic), so both trainings and the lane centre one UI later, near 1.78 ns at ss (lane on e90c994, schematic), and the three Td rows fail there; the benches simulate the schematic line, where they fail at ss only, and they stand in `signoff/pending` after three recorded attempts on the insertion delay, whose best form in scratch decks is still 28 ps over at ss. At ss the lane also compares one word fewer (128 bits) because its first whole word arrives a UI later. The rows that the specification gives on the extracted layout (delay step, range and monotonicity, the slow-corner pad eye) are measured here on the schematic, so `dqs_delay_line_extracted` and `lane_extracted` stay open until the benches simulate the drawn line. The model times each bit from the running strobe's crossing and carries the input switch and both slicers on the DQ pad (`doc/notes/model-strobe-duty.md`). The driver and ODT rows are taken at the codes of the block bench's own search; the lane runs on the logic's codes, which differ by one pull-down step at tt and ff because the logic calibrates the pull-down against the pull-up replica through the comparator.

The AMI eye at 1e-12 carries the jitter that the receiver returns, while the transistor eye has none, so it is the narrower at tt and ff; at ff it is 17.6% narrower, which misses the stretch row's 15% (`ami-eye-ff` in `signoff/pending`). The row therefore does not measure the model alone. Without jitter the AMI receiver's peak-distortion eye is 0.901, 0.903 and 0.900 UI at tt, ss and ff against 0.880, 0.811 and 0.927 UI of the transistors, 2.4%, 11.4% and 2.9% apart (`ami_peak_distortion_width_ui` of the same lane runs), so at ss the jitter's narrowing happens to cancel a model eye 11% wider than the transistors'. Every row of the blocks bench other than the trainings' equals the one that the run of 9c37eec gave. What moved comes from the logic, whose read latency is now 9 word clocks, because the PRBS7 error flags pass one more register before the sequencer so that the byte meets setup at the slow view (Logic flow, below): the full training takes 3 to 11 word clocks more and the wake-up 17, both trainings now pick code 21 at tt (21 and 20 before), and the lane's code moved from 20 to 21 at tt and from 52 to 53 at ff (its own reduced description), so its Td moved from 1273 to 1284 ps and from 1287 to 1295 ps.

The seven runs of e90c994 (three blocks, three lane and the flow bench) ran side by side on 8 cores, two simulations at once in each bench. The blocks bench took 18.6, 18.3 and 20.0 CPU-minutes at tt, ss and ff, and the lane bench 15.8, 14.2 and 18.0 (user and system of `signoff sim`, with the model and byte bench built beforehand); the same decks took about twice that in the runs of 9c37eec, beside other work on the machine. The clean-clone CI run of 9ad1578 on the machine of 2026-12-22 took 31.4 minutes on 8 cores and 223.0 CPU-minutes, over the 30 minutes and 150 CPU-minutes aimed at (see `dqs-table-time` in `signoff/pending`); its flow bench took 59.9 CPU-minutes on 3 threads and its blocks and lane decks 1522 to 1709 and 1020 to 1342 CPU-seconds a corner. On an earlier machine the same commit took 24.9 minutes and 164.2 CPU-minutes, and 3dcc381 23.2 minutes and 153.6 CPU-minutes. In each of these runs `signoff run signoff/newel.toml` ended SIGNOFF OPEN with 32 of 37 spec items passed, the five open ones listed in `signoff/pending`, and the four planted faults caught, and every blocks, lane and flow figure that the run of 9ad1578 on 2026-12-22 recorded equals that of the runs above; the drawn line's own sign-off ended SIGNOFF OPEN with the first floorplan's LVS, range row and layout fault listed. The CI run of 3eda96c, before them, took 39.5 minutes and 180.5 CPU-minutes and failed: its flow bench routed the RTL of that commit, which carried the logic repairs merged after the flow's own run of 0744f76, with one violation (`logic_route`). The RTL now meets setup, which took the flow's cost from 79.8 to 46.1 CPU-minutes, and the flow bench runs on 3 threads on any machine (Logic flow, below). The crossed corners (ss cold, ff hot at low supply, passives crossed) of the rebuilt line are in `doc/crossed-corners.md`.

`doc/datasheet.md` is the user guide for board and system designers, with the plots: the channel loss, the receive-pad eyes at tt, ss and ff from the lane runs of 9c37eec (within 0.5 mV of those above), the model's bathtub at tt, the DQS scans of both trainings at tt and the first floorplan of the delay line. Everything not met or not built stands in `signoff/pending` with its reason.

## Blocks

Each block is one subcircuit under `spice/`, with the reason for each size beside the device. Buses run from the top bit down (`code5` to `code0`). Every block also has `vdd` and `vss`, and the pad-side blocks `vddq`.

| Block | Ports | Function |
|---|---|---|
| `tx_latch_mux` | d0 d1 clk clkb q | 2:1 latch mux; both inputs taken on the falling clk edge, d0 sent while clk is low |
| `tx_phase_split` | in out outb | clock buffer with true and complement outputs |
| `tx_serializer` (parent) | d7..d0 clk250 clk500 clk1g q qb | 8:1 tree of seven latch muxes; d0 leaves first |
| `tx_predriver` | d en cpu5..0 cpd5..0 pu_b5..0 pd5..0 | finger gates of one leg pair |
| `tx_pullup_leg`, `tx_pulldown_leg` | gate5..0 pad | six binary-weighted fingers in series with res_generic_po, 240 Ω at VDDQ/2 |
| `tx_driver` (parent) | d en cpu5..0 cpd5..0 pad | seven predrivers and seven leg pairs, 34 Ω |
| `pad_esd` | pad | kit ESD diodes to vss and vddq and the pad metal, 200 fF at 1.3 V (tt) |
| `rx_odt_gate` | en code5..0 gate5..0 | finger gates of the termination |
| `rx_odt` (parent) | en code5..0 pad | five pull-up legs to VDDQ, 48 Ω |
| `rx_vref_dac` | code5..0 vref | R-2R ladder on poly, 60 to 92.5% of VDDQ in 64 steps, finger MOS decoupling |
| `rx_input_switch` | pad vref cal in | pass gate from the pad, well on vdd; cal shorts in to vref |
| `rx_slicer` | inp inn clk trim5..0 q qb | NMOS StrongARM, buffered into an SR latch, capacitive trim symmetric about code 32 |
| `rx_deserializer` | d_rise d_fall clk clkb rst q0..q7 word_clk | two 1:4 flop deserializers and one divide-by-4; q0 is the earliest bit |
| `zq_comparator` | inp inn clk swap out | input swap, static preamplifier and long-device latch; out high when inp is above inn with swap low |
| `dqs_receiver` | dqs_t dqs_c out | differential to CMOS |
| `dqs_delay_line` | in code6..0 load out | 16 coarse taps (code6..3) by 8 fine loads of the tap's own gate kind (code2..0); the code is taken on `load` and applied in the strobe domain, and its register (`cb6`..`cb0`, coarse bits Gray-coded) is read back by the lane, the tap selects and unit lines by the delay tables |
| `dqs_tree_buffer`, `dqs_tree_split` | in out; in clk clkb | tree buffer and true/complement split for one slicer pair |
| `dqs_tree` (parent) | in clk0..7 clkb0..7 | buffer tree with wire loads for eight slicer pairs |
| `dqs_dummy_load` | clk clkb | the clock-pin gates of one slicer pair and its deserializer, on pairs 1 to 7 |

The channel (`benches/channel.spice`) is the project's own coupled RLGC ladder with skin-effect and dielectric-loss branches: controller package, 150 mm of 40 Ω board stripline and DRAM package, DQ beside an aggressor DQ and the DQS pair coupled to each other. Its `.param` lines are the one source of the line constants that the SPICE ladder, `newel/channel.py` and the C++ model read. No compliance with a standard is claimed.

## Delay line

`dqs_delay_line` (`spice/dqs_delay_line.spice`) holds one subcircuit for each repeated cell (chain cell, code input, exclusive OR, flops, gates, multiplexer stacks and the two fine-unit kinds), instanced by the line. The strobe passes a chain cell into tap 0 and 16 further cells, so tap 0 is driven and loaded like every other tap. Each tap enters a NAND gate with its one-hot select, and a rotated NAND4, a NOR2 and a NAND2 bring the selected tap onto `bus`. Behind `bus` the fine stage is a copy of the chain cell (`fine_mid`, `fine_tap`) carrying a tap's own loads and wiring, with seven switched gate-load units on each of its two nodes (binary weights 1, 2 and 4), so the fine range follows the tap over corners and wiring and adds no duty error. Two inverters drive the tree root.

A new code is taken on `load` through a two-flop synchronizer clocked by `fine_clock` (a buffer pair on `bus`), held in a static register (`cb6` to `cb0`, coarse bits Gray-coded, which the lane reads back), and taken once more into a pipeline register on the next fall of `bus`. The pipeline register holds the four coarse bits, so every state that it can hold decodes to exactly one tap and the line runs from any power-up state. The predecode and the one-hot decode follow it, and each select flop takes its select on the fall of tap k+2. The fine code is pipelined beside the coarse bits and retimed at the fine stage a period later, so the new tap and the new fine units reach the output on the same edge, the third rising edge after `sync2` (2.3 to 2.5 ns). The code pins must be valid from 0.5 ns until 3 ns after `load` rises, and `load` must stay high, and then low, for longer than a strobe period plus the delay change.

The tap and mid nodes carry 4.4 and 5.4 fF (the first floorplan's slice loads and each select flop's clock stubs), the fine nodes a tap's loads and the unit row, `bus` its short route to the fine cell and the two clock buffers beside the last gate, and the pipeline clocks their drawn 28 to 31 fF; the other estimates take the first floorplan's extraction, and each comment gives its source. The code input buffers and Gray gates are sized for their routes, so at ss the register still takes a pin that changes 0.78 ns after `load` (scratch deck on 5210995, schematic, `doc/notes/dqs_delay_line-pin-window.md`). The delay tables load a code every 6.5 ns, time the third output edge of each new code and fail when the edge a period earlier differs by more than 1 ps, and every code is read back at its timed edge from the tap selects and unit lines that the line uses (`doc/notes/dqs_delay_line-table-settled-edge.md`, `doc/notes/dqs_delay_line-table-time.md`). The Results table gives the line's figures at the three corners. The code-0 strobe path is 1089, 1408.5 and 859 ps at tt, ss and ff, and 1185 and 1011 ps at tt at 1.71 and 1.89 V (blocks and `make parameters` on 9eafedd, schematic), against a window of 640 to 1110 ps taken from the runs that both trainings scan (`doc/notes/dqs_delay_line-code-zero-loads.md`), so at ss and at tt 1.71 V Td falls in the next run (`doc/notes/dqs_delay_line-insertion-delay.md` and its second and third attempts). The select timing is in `doc/notes/dqs_delay_line-pipelined-select.md` and `doc/design_review.rst` (S3), and the glitch walk in `doc/notes/dqs_delay_line-glitch-walk.md`. The walk fails on any load that the register or the line does not take, on any lost edge, and on any clk0 pulse shorter than the slicers and the deserializer's divider are shown to need at ss (`make strobe-pulse`, plus a 50 ps margin).

## Delay line layout

`dqs_delay_line` is drawn by one Python script on `klayout.db` (`layout/dqs_delay_line.py`), which `make layout` runs with `$PYTHON_EXE` into `build/layout/dqs_delay_line.gds`. The script reads each device's width and length from `spice/dqs_delay_line.spice` by instance name, so a resize needs no new floorplan, and it stops and names the two nets when a wider cell would collide with its neighbour. Each repeated cell is drawn once and arrayed, and every wire is written out.

The block is 276.4 by 21.3 um (5,875.6 um2) in three rows of one template: the multiplexer row, the chain row and the flop row. The 18 tap slices stand at the left, each with its chain cell, its select flop, its decode gate and its first-level multiplexer gate, so each select flop takes its clock from short wires. The fine stage is drawn as a nineteenth slice with its units on nodes drawn like a tap node. The last multiplexer gate sits under the fine stage with the two clock buffers that `bus` drives, and the pipeline register, predecode, code register, synchronizer and Gray gates follow to the right in the same rows. `doc/dqs_delay_line_layout.png` is drawn by `make layout-plot`.

`signoff/dqs_delay_line.toml` (kind analog, tt, ss and ff) checks the drawn line: DRC in the kit's KLayout deck and Magic's full rules, LVS against the schematic without its estimated wire loads (written by `make layout`), extraction (capacitance only), and its own row, the range from code 0 to code 127 at ff on the extracted netlist. The planted fault `fine_unit_unconnected` leaves out one fine unit's contact to its code line, for LVS to catch. On commit f062c45 it ended SIGNOFF PASS, with a range of 1217 ps at ff. The `blocks` and `lane` benches still simulate the schematic line. With the line's `layout` key in `signoff/newel.toml` they simulate its extracted netlist, and the receiver bench then loads the whole extracted line with the tree root behind it, but on the extraction of f062c45 the lane's reduced description stopped at tt because code 64 did not settle within 1 ps (`doc/notes/dqs_delay_line-extracted-benches.md`), so the key is not set.

The extraction of f062c45 (Magic, capacitance only, coupling included) against the estimates that the schematic carried before the line was drawn:

| Net | Extracted | Estimate before drawing |
|---|---|---|
| tap k, mid k (k = 2 to 15) | 4.31 to 4.36, 3.67 to 3.72 fF | 4.4, 5.4 fF |
| `fine_mid`, `fine_tap` (units' wiring included) | 13.1, 13.7 fF | 6.4, 5.4 fF |
| `bus` | 7.1 fF | 4.2 fF |
| first, second, third multiplexer level | 10.0 to 10.6, 7.9 to 8.2, 14.8 to 14.9 fF | 9.5 to 9.6, 6.5, 9.8 fF |
| `fine_clock`, `fine_clockb` | 22.2, 22.5 fF | 19.8, 21.2 fF |
| pipeline clocks | 25.5 to 28.4 fF | 4 to 8 fF |
| register clocks `sync2`, `sync2b` | 21.2, 22.3 fF | 33.6, 34.1 fF |
| predecode lines `hi0`..`hi3`, `lo0`..`lo3` | 28.6 to 37.9, 34.1 to 35.9 fF | 37 to 46, 34 to 42 fF |
| unit lines `fine0`..`fine2` and complements | 4.7 to 6.4 fF | 2.5 to 3.5 fF |
| coarse pipeline outputs | 9.1 to 13.1 fF | 2.0 fF |

The pipeline clocks run along the seven flops of the pipeline register (96 um), so the first extraction's clocks let the coarse code land a period late at ss. The pipeline clock buffer was then doubled (`doc/notes/dqs_delay_line-layout-pipeline-clock.md`). The drawing's other failures and the rework of its node loads are in `doc/notes/dqs_delay_line-layout-second-floorplan.md`. The first floorplan, drawn before the line was rebuilt, is described in `doc/notes/dqs_delay_line-layout-*.md` and findings S2 to S7 of `doc/design_review.rst`.

## Logic and model

The byte logic (`rtl/`, top `newel_byte`) trains ZQ pull-up, pull-down and ODT, the 16 slicer trims, a first DQS code, Vref, the DQS code again on the earliest whole passing run at the Vref where the wake-up scans, and framing, and its wake-up re-centres DQS with a fine scan and re-frames. Its ports, registers, sequences and training budget are in `doc/notes/logic-byte.md`. The behavioural model (`model/`) holds the driver, channel, termination, Vref, slicers and strobe path as equations, with the correlated-jitter transfer |1 − e^(−j2πf·Td)|; `model/README.md` gives its equations, assumptions and command. The Verilator byte bench (`tb/`) closes every training loop of the byte around the model, and the model's parameters at a corner come from block simulations at that corner (`model_parameters.txt` in the run folder). The parameter sets in `tests/cases/model/` are generated by `make model-sets` from the schematic blocks and are used only by the logic bench's cases. `doc/training_tt.png` shows the DQS scans of a full training and a wake-up at tt, made by `make plots` from that bench.

## IBIS and AMI views

`ibis/newel.ibs` describes the DQ and DQS pads for board and package simulation. `make ibis` writes it from the schematic blocks (`benches/ibis.py`, with the table arithmetic in `newel/ibis.py`), simulated in ngspice at the three locked corners: typ is tt, min is ss and max is ff, for every keyword but C_comp, whose min and max columns are the smallest and largest of the three corners, as IBIS reads them. The driver and termination run at the codes that the blocks bench's own leg searches find at each corner. The decks and logs stay under `build/ibis/`. No compliance with a standard is claimed.

| Model | Pins | Blocks | Keywords |
|---|---|---|---|
| `newel_dq_tx` (3-state) | DQ, DQS_t, DQS_c | `tx_driver` with its predrivers, `pad_esd` | [Pulldown], [Pullup], [GND Clamp], [POWER Clamp], [Ramp], rising and falling waveforms into 50 Ω to VDDQ and into 50 Ω to ground, C_comp, Vmeas |
| `newel_dq_rx` (Input) | DQ | the lane's receive end: `pad_esd`, `rx_odt` on, `rx_input_switch`, both `rx_slicer`, `rx_vref_dac` | [GND Clamp], [POWER Clamp] with the termination in it, C_comp, Vinl and Vinh, [Algorithmic Model] |

The DQ pin offers both models through the [Model Selector] `newel_dq`. The I-V tables are read off sweeps of the pad from −2.2 to 3.9 V. The clamps are the disabled driver (or the receive pad) split by the rail that the current returns through, and [Pullup] and [Pulldown] are the enabled driver less the clamps, so no current is counted twice. Every waveform table starts at one common time after the data edge at the input of a phase splitter, 30 ps before the first corner leaves its level, so the tables keep their timing against each other and carry no dead time ahead of the edge, and each holds at most 100 points that follow the simulation. They run 690 to 790 ps, longer than the 500 ps bit, because the ss edge settles about 0.5 ns after it leaves its level and each table ends 0.2 ns after the slowest corner has settled, so a simulator that warns of a table longer than the bit time will warn here. [Package] holds the controller-package section of `benches/channel.spice`, lumped (0.69 Ω at DC, 4.28 nH, 2.1 pF). That section is a coupled line of 95 ps with skin and dielectric loss, which the lumped package drops, so keep it in the channel and leave [Package] unused where its loss or the DQ to DQS coupling matters. The DQS pins carry only the driver, which stands in for the DRAM's driver on reads, and no termination, so add 48 Ω to VDDQ at each DQS pin, as `rx_odt` gives, when you simulate reads. C_comp comes from the pad's admittance at 1 GHz with the pad at Vref. Vinl and Vinh sit 10 mV either side of Vref, the largest slicer offset allowed after trim.

The receiver's [Algorithmic Model] names the AMI receiver built from the C++ model, `newel_rx_ami.so` with its parameter file `ibis/newel_rx.ami`. `make -C model` builds the library into `build/model/`, and you copy it beside `newel.ibs` with the two files that it reads (AMI receiver, below). The platform is written `Linux_gcc_64`, because pyibis-ami 10.0.0 reads that field as platform, compiler and bits and drops the executable when it is written `Linux_gcc_x86_64` (`doc/notes/ibis-ami-platform.md`).

The figures below come from the `make ibis` run that wrote the committed file, committed with its generator as fe58fae (schematic, three corners at once). Every figure but the processor time equals that of the first run, committed as 778b986. The file's own comment lines carry them to four digits.

| Figure | tt | ss | ff |
|---|---|---|---|
| Driver pull-up and pull-down at VDDQ/2, Ω | 34.03, 34.24 | 34.22, 34.18 | 33.84, 34.65 |
| ODT at VDDQ/2, Ω | 47.64 | 47.90 | 47.37 |
| Pull-up, pull-down and ODT codes | 27, 20, 27 | 51, 51, 51 | 20, 12, 20 |
| Driver pad sending a one, a zero, disabled, fF | 710, 1057, 1091 | 683, 916, 1158 | 717, 1037, 1021 |
| Driver C_comp (mean of sending a one and a zero), fF | 884 | 799 | 877 |
| Receive pad C_comp, fF | 949 | 946 | 942 |
| Vref (DAC code nearest 70.8% of VDDQ), V | 1.275 | 1.211 | 1.339 |
| Rise into 50 Ω to ground and fall into 50 Ω to VDDQ, 20 to 80%, ps | 38.9, 54.4 | 48.2, 58.6 | 36.7, 58.4 |
| Generator time, CPU seconds | 31 | 25 | 166 |

The generator took 222 CPU seconds in all (2.8 minutes, its three corners at once). At ff ngspice falls back to gmin stepping at every sweep point, which makes that corner the longest. The generator is not run in CI. CI tests the committed file instead (`tests/test_ibis.py`, in `make test`): it must parse in pyibis-ami with every table present, its driver and termination at VDDQ/2 must lie within the specification's limits at every corner and agree with the generator's operating points to 0.2%, each waveform must end within 2 mV of the level that its I-V tables give into the fixture, and [Ramp] must follow the waveforms. The generator itself stops when its sweeps miss the calibration decks' resistance by 0.5% or a waveform misses its tables by 2 mV.

Some parts of the pads cannot be given in this file, and the file says so in its comments:

- The input switch's resistance in series with the slicers (32.2 Ω into 549 fF at tt) has no place in an IBIS receiver. At 1 GHz it hides 6.7 fF of the slicers' capacitance and adds 0.38 mS of loss, which C_comp and the clamp tables leave out.
- The driver's capacitance depends on its state, as the table shows, and C_comp holds one value.
- The DQS pins carry the driver alone, because the strobe receiver is not modelled, and the pair has no [Diff Pin].
- The file has no supply-current keywords, so it serves no power-integrity simulation.

### AMI receiver

The AMI receiver `newel_rx_ami.so` is the behavioural model's strobe path behind the standard `AMI_Init`, `AMI_GetWave` and `AMI_Close`. `make -C model` (and so `make build`) compiles the model's own sources again as position-independent code into `build/model/newel_rx_ami.so`, with no machine-specific flags, and its parameter file is `ibis/newel_rx.ami`. Only `AMI_Init`, `AMI_GetWave` and `AMI_Close` are exported. The library is built against the machine's C and C++ runtimes and needs glibc 2.38 and libstdc++ 3.4.29 or newer. It reads the model's channel deck as well, and looks for it beside itself as `newel_rx_channel.spice` (`NEWEL_CHANNEL_DECK` names another), so copy `newel_rx_ami.so`, `newel_rx_channel.spice` and, for a relative `parameter_file`, `newel_rx_parameters.txt` from `build/model/` together. It follows the approach of "Modeling Forwarded Clock Interfaces with IBIS-AMI" (sections Correlated Jitter and Using Existing IBIS-AMI Jitter Parameters): the DQS tree is a delay transfer of Td, and the strobe jitter that reaches the slicer is handed to the simulator as recovered-clock jitter. There is no equaliser.

`AMI_Init` reads the model parameter file named by `parameter_file` and takes Td = `dqs_receiver_ps` + `dqs_delay_rise_ps`[code] + `dqs_tree_ps` at `dqs_code`, so Td is never typed in. It delays every row of the impulse matrix by Td, linear between samples, and `AMI_GetWave` delays the waveform in the same way across its calls. Both return the outputs below in `AMI_parameters_out`. Seen from the slicer clock the data arrive Td early rather than late, but a simulator that places its own clock sees the same eye for either sign, so the delay serves the bookkeeping of Td and the eye comes from the jitter outputs.

| Parameter | Usage | Meaning |
|---|---|---|
| `parameter_file` | In | model parameter file (`model_parameters.txt` of a blocks or lane run); a relative name is looked for beside the library, where `make -C model` copies the typical set as `newel_rx_parameters.txt` |
| `dqs_code` | InOut | DQS delay code, 0 to 127, returned as used; −1 settles every code on the model as `newel_model` does |
| `correlated_sj`, `correlated_sj_frequency` | In | sinusoidal jitter common to DQ and DQS at the pads, ±4 ps at 475 MHz |
| `dq_rj`, `dqs_rj` | In | random jitter at each pad, 2 ps rms, independent |
| `td` | Out | Td at the code, s |
| `Rx_Clock_Recovery_Sj` | Out | `correlated_sj` × \|1 − e^(−j2πf·Td)\|, the common jitter that the tree does not cancel |
| `Rx_Clock_Recovery_Rj` | Out | `dq_rj` and `dqs_rj` added in quadrature (2.83 ps rms) |
| `Rx_Clock_Recovery_DCD` | Out | half the split between the rising and falling slicers' sampling instants at the code |
| `Rx_Clock_Recovery_Mean` | Out | 0, because training centres the strobe on the eye |

Note that the AMI version that the file declares (7.0) and pyibis-ami have no input for a forwarded clock, so the receiver returns no `clock_times` (`clock_times[0]` is −1) and the simulator places its own clock. `Rx_Clock_Recovery_Mean` is 0: the model's residual sampling offset at the trained code (`model_sampling_offset_ps`, 3.5, −7.6 and 7.6 ps at tt, ss and ff in the lane runs of e90c994) depends on the channel and on the trained code, and it is not passed on. `correlated_sj`, `dq_rj` and `dqs_rj` are the jitter of the DQ and DQS pads, handed to the clock. Keep the jitter common to DQ and DQS out of the transmitter's own `Tx_Sj` and `Tx_Rj`, or it is counted twice, and note that a simulator may apply the Rx_Clock_Recovery outputs only in statistical analysis when no clock times are returned. The receiver is linear, so the impulse response carries one edge, the mean of the rising and falling edges. The input switch, the slicers' noise, aperture and offset, and crosstalk are left out (aggressor rows are only delayed). The model is timed at 2 Gb/s, and `AMI_Init` refuses another bit time. It also refuses a missing, unknown, repeated or garbled parameter, a parameter file that cannot be read, and an impulse row shorter than Td: it then returns 0 with a message that begins `newel_rx error:`.

You load it with pyibis-ami 10.0.0, which `make setup` installs. pyibis-ami does not look at the value that `AMI_Init` returns, so read the message as `newel/ami.py` does, and set `parameter_file` to an absolute path:

```
from newel import ami
configurator, model = ami.load()                      # ibis/newel_rx.ami and build/model/newel_rx_ami.so
outputs, response, message = ami.initialize(
    configurator, model, impulse, 0.5e-12, {"parameter_file": "/path/model_parameters.txt", "dqs_code": 20})
```

The lane bench writes the model's impulse response at the receive pad at its own codes (`newel_model --impulse`), runs `AMI_Init` on it through pyibis-ami, and reads back the code and Td and checks that the returned response is the input delayed by Td. Its statistical eye is the peak-distortion eye of the returned response at the receive pad, at the model's Vref at the lane's code (the worst bit pattern over all its cursors), narrowed to the phases where the sinusoidal, random and duty jitter that the receiver returns puts the sampling instant outside that eye with a probability below 1e-12. It prints `ami_eye_width_ui`, and `ami_eye_error_pct` = 100 \|AMI − transistors\| / transistors against the transistor eye width at the receive pad (`eye_width_ui`, measured without jitter), beside the returned figures (`ami_td_ps`, `ami_code_dqs`, `ami_sj_ps`, `ami_rj_ps`, `ami_dcd_ps`) and `ami_peak_distortion_width_ui`. The figure is a stretch row and gates nothing, but a lane that cannot compute it fails. These steps take under a CPU-second. `tests/test_ami.py` holds the receiver, the impulse writer and the eye arithmetic to known answers.

At tt, `signoff sim signoff/newel.toml lane --corner tt` on commit a7b44f6 (schematic lane, two simulations at once, 22.9 CPU-minutes for the whole bench) gave the figures below. The lane runs of e90c994 give the AMI figures at every corner in the results table above.

| Figure | Source | tt |
|---|---|---|
| Eye width at the receive pad, UI | lane, schematic | 0.880 |
| AMI peak-distortion eye width, UI | AMI receiver on the model | 0.901 |
| AMI eye width at 1e-12 with SJ, RJ and DCD, UI | AMI receiver on the model | 0.790 |
| AMI eye width less transistors, % (stretch, at most 15) | AMI receiver against schematic | 10.2 |
| Td returned at DQS code 20, ps | AMI receiver on the model | 1285.0 |
| SJ, RJ rms and DCD returned, ps | AMI receiver on the model | 7.52, 2.83, 1.65 |

Most of the difference is the jitter, which the transistor eye does not carry: at 1e-12 it takes 55.6 ps (0.111 UI) from the peak-distortion eye of 450.7 ps.

## Logic flow

The byte logic goes through the stock OpenROAD flow scripts on sky130hd (under `$FLOW_HOME`) with the settings in `flow/`, and `benches/flow.py` runs it as the `flow` bench. Yosys reads the RTL with its built-in `read_slang` and synthesises each module on its own, with ABC mapping the adders, because the platform's adder map builds the PRBS error counters from slow full-adder cells. The block is placed at 40% core utilisation and 0.55 placement density, given its clock trees and routed with the fixed seed `OR_SEED = 1`, and every product stays under `build/flow/`. The repair steps see both of the kit's views at once (`CORNERS = slow fast`):

| View | Liberty | Reason |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60` | the kit has no slow view at the ss corner's 1.71 V and 125 °C; this is the nearest hot one, its supply 0.11 V lower |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | at the ff corner's −40 °C, with a supply above its 1.89 V |

After routing, `flow/report.tcl` extracts the wires again with the kit's maximum RC rules for the slow view and its minimum rules for the fast one, reads `flow/constraint.sdc` with one view loaded, and lists the worst path of every path group. `flow/layout.tcl` counts the cells, measures the core and checks antennas and design rules on the routed block. The bench prints the worst setup and hold slack over both views (`setup_slack_ns`, `hold_slack_ns`), the same for the serializer inputs alone, `violations` (router DRC and antenna nets), `cells`, `core_area_um2` and its own wall and CPU time. A stage that stops, a missing report or a line that it cannot read ends the bench with a non-zero status, and so does a gap that `check_setup` lists. The bench runs OpenROAD on 3 threads on any machine, so that its run does not depend on the machine's core count (`NEWEL_FLOW_CORES` sets another count), and `make flow` runs it through `signoff sim`.

| Clock or port | Constraint |
|---|---|
| `clock`, `clock_fast` | 125 and 250 MHz, in phase at the ports |
| `word_clk` | 250 MHz from the strobe's divider; its crossing into `clock_fast` through the read FIFO is bounded to 4 ns without clock latency and has no hold check |
| `dq_serial`, `dqs_serial` | against a virtual 250 MHz clock in phase with `clock_fast` (the bench's `clk250` at the serializer): valid 10 ps before its falling edge and held 30 ps after, the window of the schematic serializer (`doc/notes/flow-serializer-window.md`) |
| register bus, `transmit_data`, `reset_n` | from the controller 0.5 to 2.0 ns after `clock` |
| `register_read_data`, `receive_data`, status, `word_error` | 2.0 ns before the next `clock` edge |
| codes and controls to the analog | 2.0 ns before the next `clock` edge; `code_dqs` no later than 0.5 ns after `dqs_load` rises |
| `dq_deserialized` | 0 to 0.5 ns after the falling edge of `word_clk` |
| `zq_out` | asynchronous, within one word clock, no hold check |

Every cell and net is derated by 5%, early and late. The figures below come from `signoff sim signoff/newel.toml flow` on commit e90c994 with 2 threads, timed on the logic's own extracted routing; the run on f339278 with 3 threads gave the same figures:

| Figure | Row | Value |
|---|---|---|
| Worst setup slack, slow view | `logic_setup_slack`, at least 0 | +0.065 ns, `sequencer/state[2]` to `sequencer/state_clocks[6]` |
| Worst setup slack, fast view | | +0.418 ns |
| Worst hold slack | `logic_hold_slack`, at least 0 | +0.112 ns at the slow view, `reset_n` to `fast_reset/synced_reset_n` (the reset's release), +0.120 ns at the fast view |
| Serializer inputs, setup and hold | | +1.52 ns at the slow view, +0.69 ns at the fast view |
| DRC and antenna violations | `logic_route`, at most 0 | 0 |
| Cells, core area | | 15,352 cells, 382,010 µm² |
| Run time | | 25.6 minutes wall and 46.1 CPU minutes (user and system) on 2 threads beside six other benches on 8 cores; 17.6 minutes and 44.3 CPU minutes on 3 threads alone |

The RTL of 0744f76 missed setup at the slow view by 3.70 ns at 434 end points. The STATUS read of the FIFO distance across `clock_fast`, the sequencer's next state from the PRBS error flags, the error counters, the FIFO read data and the serializer boundary of finding DR14 each needed a change to the RTL, and `doc/notes/flow-setup-slack.md` gives them; one of them raised the read latency from 8 to 9 word clocks. Detailed routing takes most of the run time, 33 of the 46 CPU minutes, because the stock script routes a second time after inserting antenna diodes (`doc/notes/flow-run-time.md`). A run of the bench in a copy of fee4032, whose RTL and flow settings are those of e90c994, gave the same slacks, cell count and router fault counts at every iteration (`python3 benches/flow.py`, 2 threads).

## Sign-off

The project is judged by `signoff`, a tool that this project needs on the machine
(`signoff help` describes it). Only a run whose last line is `SIGNOFF PASS` is signed off.
Items that are not met or not built yet stand in `signoff/pending`, each with its reason, and
CI prints that list after every run.

| Bench | What it runs | CPU, measured on its own |
|---|---|---|
| `blocks` | every block's own measurements at the corner, with the full 128-code delay table on both edges, the model on the corner's parameters and one full training and wake-up of the logic on them | 29.5 CPU-minutes at tt (`signoff sim` on e6a652e, schematic, four simulations at once, the machine shared), of which the delay table took 1468 CPU-seconds in 6.5 ns slots. The reduced description is read off the full table |
| `lane` | the reduced block description (16 taps and one tap's fine codes, leg sweeps), the model and the logic's training on it, then the whole transistor lane with pin 0's codes: 18 words of PRBS7 with a PRBS7 aggressor, codes read back, whole words compared, pad eye, energy, Td and sampling offset against the model, and the AMI receiver's eye | 23.8 CPU-minutes at tt (`signoff sim` on e6a652e, schematic, two simulations at once, the machine shared), of which the transient took 860 CPU-seconds and the reduced strobe decks 324 |
| `slicer` | 30 fixed-seed mismatch samples at tt, one deck a sample with the trim search inside | about 5 CPU-minutes for 30 samples (`signoff sim`) |
| `logic` | the Verilator byte bench's cases on the committed parameter sets and the Icarus reset test | 54 CPU-seconds with the build (`python3 benches/logic.py` on 2008040) |
| `flow` | the byte logic through the stock OpenROAD flow, then routed timing at the kit's slow and fast views and the DRC and antenna checks (Logic flow, above) | 44.3 CPU-minutes and 17.6 minutes on 3 threads, alone on the machine (`signoff sim` on f339278) |

Every deck prints its own processor time in its bench's log (for example `spice: dqs_table0 took 315 CPU seconds`), so a bench that outgrows its share shows where.

The planted faults are `slicer_trim_bits_swapped` (slicer row), `pullup_finger_lost` (a lost weight-32 finger, which ends training in error at ss through `make training-check`), `logic_latency_credit` (logic bench) and `model_tree_delay_zero` (the model's jitter-transfer test) in `signoff/newel.toml`, and `fine_unit_unconnected` (the layout's LVS) in `signoff/dqs_delay_line.toml`, which stands in `signoff/pending` while the first floorplan does not match the schematic. The blocks bench may take up to 60 minutes and every time-out is doubled (`patience = 2`), because the settled-edge tables run for many minutes on a shared machine.

## Set-up and use

On a fresh machine with ngspice, Verilator, Icarus, g++, the SKY130 kit under `$PDK_ROOT` and `signoff` on the path, two commands are enough:

```
make lane CORNER=tt
make test
```

The first installs the Debian and Python packages that are missing (once a clone), builds the model and the byte bench and runs the lane bench at tt, about 30 CPU-minutes. The second runs the tests.

The lane bench ends with one line for every row that it feeds, `row NAME, met on the schematic: FIGURE (LIMIT) at tt` or `missed`, and then `Not a sign-off.` with the folder of its runs (`build/signoff/newel.sim.lane/spec/lane/tt/`, where `command.log` holds every figure). `signoff sim` judges every row at the corner that you ask for, even a row that the sign-off holds at other corners only, and exits with status 1 when any of them is missed, so `make lane` then ends with `Error 1` although every simulation ran. The rows below are missed today and stand in `signoff/pending`; any other missed row, or a bench that stops before its `row` lines, is a real failure.

| Row | Missed at | Why |
|---|---|---|
| `lane_extracted` | every corner | the lane simulates the schematic delay line, because on the extracted line code 64 did not settle at tt |
| `lane_td` | ss, and tt on the drawn line | the code-0 strobe path is 1408.5 ps at ss (blocks on 9eafedd, schematic), so Td falls one UI later (1773.9 ps in the clean-clone CI run of d766128, schematic); on the drawn line, which the benches do not simulate, the path is over its window at tt as well (a whole-lane simulation of the extracted line at tt, outside the benches), so Td at tt falls one UI late there too |
| `ami_eye_agreement` | ff | a stretch row, printed and gating nothing: the AMI eye at 1e-12 with jitter is 17.6% narrower than the transistor eye |

`make blocks` ends the same way. There `dqs_delay_line_extracted` is missed at every corner, and `training_td_full` and `training_td_wakeup` at ss, for the same reasons. The blocks and lane benches check before their first simulation that ngspice, make, Verilator, the model command, the byte bench build and the channel deck are there (the lane also that pyibis-ami loads the AMI receiver), and stop with a message that names what is missing.

| Command | What it does |
|---|---|
| `make setup` | installs the Debian and Python packages that are missing; `make build` and `make test` run it once a clone |
| `make build` | builds the model, its AMI receiver and the byte bench, which `blocks` and `lane` run |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make lane CORNER=tt` | builds, then runs the lane bench at one corner through `signoff sim` |
| `make blocks CORNER=ss` | builds, then runs the block bench at one corner |
| `make signoff` | builds, then runs the whole sign-off |
| `make layout` | draws the delay line into `build/layout/` and writes its LVS netlist |
| `make layout-plot` | redraws `doc/dqs_delay_line_layout.png` |
| `make extract` | the drawn line's extracted netlist, `build/extracted/dqs_delay_line.spice` |
| `make parameters CORNER=ss VDD=1.71 TEMP=125` | a model parameter set at any corner, supply and temperature, under `build/params/` |
| `make model-sets` | the nine committed parameter sets |
| `make training-check CORNER=ss VDD=1.71 TEMP=125` | one full training on parameters made at that corner, failing when it ends in error |
| `make crossed` | builds, then runs the block bench at the crossed corners of `doc/crossed-corners.md` |
| `make walk CORNER=ss VDD=1.71 TEMP=125` | the strobe glitch walk at any corner: single steps, the wake-up search's jumps, the bisection, and every tap boundary with the pins at their latest time, each load read back from the register and from the selects and unit lines (about 60 CPU-minutes at tt or ss); `EXTRACTED=build/extracted/dqs_delay_line.spice` walks the drawn line |
| `make strobe-pulse CORNER=ss VDD=1.71 TEMP=125` | shortens one low and one high strobe phase in steps in front of the tree with its slicer and deserializer loads, and checks the walk's pulse minimum against what that corner needs (about 8 CPU-minutes at ss) |
| `make ibis` | writes `ibis/newel.ibs` from the blocks at tt, ss and ff, about 6 CPU-minutes |
| `make plots` | redraws the channel loss, eye, training and bathtub plots from the newest runs under `build/` |
| `make flow` | runs the flow bench through `signoff sim`, products under `build/flow/` (about 18 minutes on 3 threads) |

CI (`.ci/run`) installs what it uses (`make setup`), builds the model and the byte bench, runs `make test`, draws the delay line, then runs `signoff run signoff/newel.toml` with `signoff run signoff/dqs_delay_line.toml` beside it, prints `signoff/pending` and ends with its wall and CPU time.

## Not built yet

A strobe path whose code-0 delay holds its window at ss, and at tt on the drawn line (so that Td stays in the earliest run), the extracted delay line in the block and lane benches, model parameter sets made from it, one divide-by-4 for the byte with its reset retimed to the strobe, and the ZQ replica legs and select that feed the comparator are not built yet. Each stands in `signoff/pending`, as do the rows missed on the schematic, the logic's setup slack and the CPU budget.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one block a file, as a SPICE subcircuit |
| `layout/` | the delay line's layout script and its plot |
| `rtl/` | the byte logic, one module a file |
| `flow/` | the byte logic's OpenROAD flow settings, constraints and routed checks |
| `model/` | the C++ behavioural model, its command and the AMI receiver |
| `tb/` | the Verilator byte bench and the Icarus reset test |
| `benches/` | the channel model, the bench scripts and the plot scripts |
| `ibis/` | the IBIS file and the AMI receiver's parameter file |
| `newel/` | bench and measurement code (ngspice runs, read-back, word comparison, eye, energy, block measurements, model parameters) |
| `tests/` | tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review findings, crossed corners, design notes, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
