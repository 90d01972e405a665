# NEWEL

NEWEL is the DQ/DQS data slice of a DDR4-style memory-controller PHY at 2 Gb/s per pin on
SKY130, 1.8 V ±5%, −40 to 125 °C. The lane that is built and simulated is one DQ with its
differential DQS: an 8:1 latch-mux serializer and a 34 Ω pseudo-open-drain driver, a coupled
channel model of controller package, board and DRAM package, 48 Ω termination to VDDQ, a
Vref ladder, two StrongARM slicers clocked on the rising and falling edges of the delayed
strobe, and a 1:4 deserializer for each slicer. The strobe passes a receiver, a delay line of
16 coarse taps with 8 switched-load fine steps and a buffer tree for eight slicer pairs. Every
block of the data path is transistors under `spice/`.

```
 bench 8b@250M ─> tx_serializer 8:1 ─> tx_driver (7 PU + 7 PD legs, ZQ code) ─ pad_esd
                        channel: controller package ─ board ─ DRAM package (coupled RLGC, aggressor DQ beside)
 DQ  pad_esd ─ rx_odt ─ rx_input_switch ─┬─ rx_slicer (rise) ─┐
                       rx_vref_dac ──────┴─ rx_slicer (fall) ─┴─ rx_deserializer 2 x 1:4 ─ 8b@250M
 DQS_t/DQS_c pads ─ rx_odt ─ dqs_receiver ─ dqs_delay_line (16 coarse x 8 fine) ─ dqs_tree (8 pairs, 7 dummies)
```

## Results

All figures are from the schematic netlists (no block is drawn or extracted yet) at the three locked corners: tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C). The block rows come from the `blocks` bench of a whole `signoff run signoff/newel.toml` in a clean clone. In that run the lane bench ran past its time limit at tt and ff and found no operating point at ss, so the lane rows come from `newel.lane.run` at each corner with the codes that the same run's `blocks` bench found, which is the last step of the `lane` bench (at ss from power-up, as the bench now does where ngspice finds no operating point). Each lane run sends 24 words (192 bits) of PRBS7 and compares every whole word received. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed.

| Figure | Specification | tt | ss | ff |
|---|---|---|---|---|
| PRBS7 bit errors (lane) | 0 at every corner | 0 | 0 | 0 |
| Bits compared (lane) | at least 127 | 192 | 192 | 192 |
| Receive-pad eye height, mV (lane) | at least 250 at ss, extracted | 588 | 567 | 627 |
| Receive-pad eye width, UI (lane) | at least 0.55 at ss, extracted | 0.93 | 0.87 | 0.90 |
| Energy, pJ/bit (lane) | at most 48 at tt | 17.0 | 16.8 | 18.3 |
| Channel loss at 1 GHz, dB (blocks) | 3.8 to 4.2 | 4.00 | 4.00 | 4.00 |
| Driver pull-up, ohm (blocks) | 30.6 to 37.4 | 34.0 | 34.2 | 33.8 |
| Driver pull-down, ohm (blocks) | 30.6 to 37.4 | 34.2 | 34.2 | 34.7 |
| ODT, ohm (blocks) | 43.2 to 52.8 | 47.6 | 47.9 | 47.4 |
| Pull-up, pull-down code (blocks) | | 27, 20 | 51, 51 | 20, 12 |
| ODT code (blocks) |  | 27 | 51 | 20 |
| Vref code (blocks) |  | 21 | 21 | 22 |
| DQS delay code (blocks) |  | 73 | 62 | 51 |
| Delay line largest step, ps (blocks) | at most 25 at ss, extracted | 14.8 | 18.9 | 11.8 |
| Delay line smallest step, ps (blocks) | at least 0, extracted | 3.88 | 9.44 | -0.84 |
| Delay line range, ps (blocks) | at least 600 at ff, extracted | 1355 | 1755 | 1072 |
| Delay line worst rise less fall, ps (blocks) |  | -15.5 | 21.7 | 16.5 |
| DQ path delay, transmit pad to slicer input, ps (blocks) |  | 1243 | 1244 | 1239 |
| DQS path delay at code 0, transmit pad to slicer clock, ps (blocks) |  | 2200 | 2625 | 2043 |

The rows that the specification gives on the extracted layout (delay step, range and monotonicity, the slow-corner pad eye) are measured here on the schematic. The project's own rows `dqs_delay_line_extracted` and `lane_extracted` fail until the delay line is drawn and extracted, so sign-off stays open on them. The delay line misses monotonicity at ff by 0.84 ps (code 7 to 8), see `doc/notes/dqs_delay_line-ff-monotonic.md`. The glitch walk of `make walk` (code 0 to 127 to 0, loads at 8 strobe phases, tt) counted 902 output edges for 902 input edges with no pulse under 471 ps. `doc/channel_loss.png` shows the channel loss and `doc/eye_tt.png` the tt eye at the receive pad. Everything not met or not built stands in `signoff/pending` with its reason.

## Blocks

Each block is one subcircuit under `spice/`, with the reason for each size beside the device. Buses run from the top bit down (`code5` to `code0`). Every block also has `vdd` and `vss`, and the pad-side blocks `vddq`.

| Block | Ports | Function |
|---|---|---|
| `tx_latch_mux` | d0 d1 clk clkb q | 2:1 latch mux; both inputs taken on the falling clk edge, d0 sent while clk is low |
| `tx_phase_split` | in out outb | clock buffer with true and complement outputs |
| `tx_serializer` (parent) | d7..d0 clk250 clk500 clk1g q qb | 8:1 tree of seven latch muxes; d0 leaves first |
| `tx_predriver` | d en cpu5..0 cpd5..0 pu_b5..0 pd5..0 | finger gates of one leg pair: pu_bK = NAND(d, en, cpuK), pdK = AND(NOT d, en, cpdK) |
| `tx_pullup_leg`, `tx_pulldown_leg` | gate5..0 pad | six binary-weighted fingers in series with res_generic_po, 240 Ω at VDDQ/2 |
| `tx_driver` (parent) | d en cpu5..0 cpd5..0 pad | seven predrivers and seven leg pairs (written as `m=7`, since every pair shares its inputs and pad), 34 Ω |
| `pad_esd` | pad | kit ESD diodes to vss and vddq and the pad metal, 200 fF at 1.3 V (tt) |
| `rx_odt_gate` | en code5..0 gate5..0 | finger gates of the termination |
| `rx_odt` (parent) | en code5..0 pad | five pull-up legs (`m=5`) to VDDQ, 48 Ω |
| `rx_vref_dac` | code5..0 vref | R-2R ladder on poly, 60 to 92.5% of VDDQ in 64 steps, 5 pF of MOS decoupling |
| `rx_input_switch` | pad vref cal in | pass gate from the pad; cal shorts in to vref |
| `rx_slicer` | inp inn clk trim5..0 q qb | NMOS StrongARM and SR latch, capacitive trim, code 32 at the centre |
| `rx_deserializer` | d_rise d_fall clk clkb rst q0..q7 word_clk | two 1:4 flop deserializers and one divide-by-4; q0 is the earliest bit |
| `dqs_receiver` | dqs_t dqs_c out | differential to CMOS |
| `dqs_delay_line` | in code6..0 load out | 16 coarse taps (code6..3, one-hot inside) by 8 switched MOS-gate fine loads (code2..0); the code is taken on `load` and applied in the strobe domain |
| `dqs_tree_buffer`, `dqs_tree_split` | in out; in clk clkb | tree buffer and true/complement split for one slicer pair |
| `dqs_tree` (parent) | in clk0..7 clkb0..7 | buffer tree with wire loads for eight slicer pairs |
| `dqs_dummy_load` | clk clkb | the clock-pin gates of one slicer pair and its deserializer, on pairs 1 to 7 |

The channel (`benches/channel.spice`) is the project's own coupled RLGC ladder with skin-effect and dielectric-loss branches: controller package, 150 mm of 40 Ω board stripline and DRAM package, DQ beside an aggressor DQ and the DQS pair coupled to each other. `tests/test_channel.py` checks its S21 and its transient pulse response against the same line written as equations in `newel/channel.py`, and shows that a ladder with half its sections or a skin term of the wrong sign fails that check.

## Sign-off

The project is judged by `signoff`, a tool that this project needs on the machine
(`signoff help` describes it). Only a run whose last line is `SIGNOFF PASS` is signed off.
Items that are not met or not built yet stand in `signoff/pending`, each with its reason, and
CI prints that list after every run.

## Set-up and use

On a fresh machine with ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff` on the path,
two commands do everything:

| Command | What it does |
|---|---|
| `make setup lane CORNER=tt` | installs the Python packages, then simulates the blocks and the whole lane at tt |
| `make setup test` | installs the Python packages, then runs the tests (`python3 -m pytest -q tests`) |

Other targets: `make blocks CORNER=ss` runs the block bench at one corner, `make walk` runs the
strobe glitch walk at tt (about 20 minutes on three cores), `make plots` redraws the two plots from the last
runs, and `make signoff` runs the whole sign-off. CI (`.ci/run`) installs what it uses, runs
`make test`, then `signoff run signoff/newel.toml`, and prints `signoff/pending`.

## Benches

| Bench | What it runs |
|---|---|
| `blocks` | Channel loss, the ZQ searches for the driver and ODT codes with their ohms at VDDQ/2, the Vref ladder, the input switch, the pad capacitance, the slicer trim search and decision time, the deserializer, every code of the delay line with its rise less fall delay, the strobe receiver and tree, and the DQ and DQS path delays through the lane |
| `lane` | The `blocks` script, then the whole transistor lane with the codes it found: 24 words (192 bits) of PRBS7, a PRBS7 aggressor with another seed on the neighbouring DQ, whole words compared, the receive-pad eye at the Vref threshold, and the energy per bit |

Until the training logic and the model exist, the lane's codes come from the bench's own
searches on the transistor blocks at each corner: the driver, ODT and slicer trim codes by
search, the Vref code from the measured pad levels, and the strobe delay code from the measured
DQ and DQS path delays. This stands in `signoff/pending` as `lane-codes-from-logic`.

## Not built yet

The SystemVerilog byte logic with its training sequencer, the C++ model, the ZQ comparator, the
slicer mismatch bench, the drawn and extracted delay line, the IBIS and AMI views, the flow
script, the datasheet and the four planted faults of the specification are not built yet. Each
stands in `signoff/pending`, as do the design-review findings that they cover.

## Layout of the repository

| Folder | Content |
|---|---|
| `spice/` | one block a file, as a SPICE subcircuit |
| `benches/` | the channel model, the bench scripts and the plot scripts |
| `newel/` | bench and measurement code (ngspice runs, word comparison, eye, energy, block measurements) |
| `tests/` | tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review findings, design notes, plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
