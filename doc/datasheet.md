# NEWEL DQ/DQS data slice

NEWEL is the data slice of a DDR4-style memory-controller PHY on SKY130. It carries one byte of eight DQ pins and one differential DQS at 2 Gb/s per pin, from a 1.8 V supply (±5%) over −40 to 125 °C. The transmit side is an 8:1 latch-mux serializer and a 34 Ω pseudo-open-drain (POD) driver for each pin, calibrated by ZQ. The receive side terminates each pin in 48 Ω to VDDQ, compares it with a Vref from a resistor ladder, and samples it in two StrongARM slicers, one on each edge of the delayed strobe. The strobe passes a receiver, a delay line of 16 coarse taps with 8 fine steps, and a buffer tree to the eight slicer pairs of the byte, so it reaches the slicers about 1.3 ns (Td) after its pad on the schematic line at tt and ff (1284 and 1295 ps, lane on e90c994, schematic); on the drawn line the training centres one UI later at tt, as it does at ss. The byte logic trains every code by itself, from reset in a full training and after a supply or temperature move in a short wake-up.

The slice is delivered as transistor-level SPICE blocks, synthesisable SystemVerilog for the byte, a C++ behavioural model of the lane, an IBIS file of the pads, and an AMI receiver built from the model. This guide gives what you need to place the slice in a controller and to simulate it on a board. It is not signed off: rows of the specification are still open, and they are listed under Open items.

## Block diagram

```
 controller words ─ newel_byte (16 b @ 125 MHz a pin) ─ 2:1 @ 250 MHz ─8 b─> tx_serializer 8:1 ─> tx_driver (34 Ω, ZQ code) ─ DQ pad
                                                                                     DQS_t, DQS_c pads (1010 from their own serializers)
 DQ pad ─ rx_odt (48 Ω to VDDQ) ─ rx_input_switch ─┬─ rx_slicer, rising edge ─┐
                           rx_vref_dac ────────────┴─ rx_slicer, falling edge ┴─ rx_deserializer 2 x 1:4 ─8 b─> FIFO ─ 1:2 ─ newel_byte
 DQS pads ─ rx_odt ─ dqs_receiver ─ dqs_delay_line (16 coarse x 8 fine) ─ dqs_tree (8 slicer pairs)
 ZQ: replica leg against 240 Ω ─ zq_comparator ─ newel_byte
```

Every analog block is one subcircuit under `spice/`, and the byte logic is `rtl/newel_byte.sv` with the modules that it instantiates. The blocks and their ports are listed in the README.

## Pins

The pad pins of one byte are the eight DQ, DQS_t and DQS_c, the ZQ reference and the supplies.

| Pin | Direction | Function |
|---|---|---|
| DQ0 to DQ7 | in and out | data, 2 Gb/s, POD to VDDQ |
| DQS_t, DQS_c | in and out | strobe pair, toggling every UI while the lane is enabled |
| ZQ | analog | 240 Ω ± 1% to VSS, the calibration reference |
| VDDQ | supply | 1.8 V ± 5%, driver and termination |
| VDD | supply | 1.8 V ± 5%, core, receiver, strobe path and logic |
| VSS | supply | ground |

The replica legs and the select between pull-up, pull-down and termination that connect the ZQ pin to the comparator are not built yet (Open items).

The logic connects to the controller on the word clock and to the analog on the ports below.

| Port | Direction | Width | Use |
|---|---|---|---|
| `clock`, `clock_fast`, `reset_n` | in | 1 | 125 MHz word clock, 250 MHz in phase with it, asynchronous reset (low) |
| `register_write`, `register_address`, `register_write_data` | in | 1, 4, 32 | register writes on `clock` |
| `register_read_data` | out | 32 | the addressed register |
| `transmit_data`, `receive_data` | in, out | 8 x 16 | controller words, bit 0 first |
| `dq_serial`, `dqs_serial`, `driver_enable` | out | 8 x 8, 8, 1 | the serial words go to the serializers from the falling edge of `clock_fast`; the driver is disabled during ZQ |
| `word_clk`, `dq_deserialized` | in | 1, 8 x 8 | from the deserializers, on the strobe's divided clock |
| `divider_reset`, `calibrate` | out | 1, 1 | re-phases the deserializer divider; shorts the slicer inputs to Vref during trim |
| `code_pullup`, `code_pulldown`, `code_odt`, `code_vref` | out | 6 each | driver, termination and Vref codes |
| `code_trim_rise`, `code_trim_fall` | out | 8 x 6 each | one trim code a slicer |
| `code_dqs`, `dqs_load` | out | 7, 1 | strobe delay code, taken by the delay line on `dqs_load` |
| `zq_clock`, `zq_swap`, `zq_select`, `zq_out` | out, out, out, in | 1, 1, 2, 1 | ZQ comparator |
| `done`, `valid`, `error`, `word_error` | out | 1, 1, 1, 8 | as in STATUS; a PRBS7 mismatch in each pin's deserialized word, flagged two word clocks after that word and before framing |

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | 0 start (full training), 1 wake, 2 prbs_enable, 3 override, 4 clear PRBS counts |
| 1 | STATUS | see below |
| 2 | VREF | 5:0 Vref code, reset 21 |
| 3 | ZQ | 5:0 pull-up, 13:8 pull-down, 21:16 termination, reset 32 each |
| 4 | DQS_DELAY | 6:0 strobe code, 14:8 left edge, 22:16 right edge of the trained run |
| 5 | FRAMING | 4 bits of word rotation a pin, pin 0 lowest |
| 6 | TRIM | 11:8 slicer index (2 x pin, plus 1 for the falling-edge slicer), 5:0 its code, reset 32 |
| 7 | PRBS_ERRORS | 2:0 pin index, 31:16 its PRBS7 error count (saturating) |
| 8 | TIMEOUT | 11:0 time-out of every training state in word clocks, reset 1023 |
| 9 | WORD_DELAY | 2 bits of whole-word delay a pin, pin 0 lowest |

Start, wake and clear act once and are ignored while a training runs. The code registers take bus writes only while override is set, and a write of DQS_DELAY raises `dqs_load` with it.

| STATUS bits | Field | Meaning |
|---|---|---|
| 0 | done | the last training ended without error |
| 1 | valid | a full training ended without error, and no start or error came since |
| 2 | error | the last training ended in error, kept until the next start |
| 3 | time-out | the error was a state that outlasted TIMEOUT |
| 7:4 | failed state | the state that ended in error |
| 11:8 | state | the sequencer's state now |
| 12 | FIFO error | the read FIFO's distance left 2 to 6 entries |
| 15:13 | FIFO distance | entries between the FIFO's writer and reader |
| 16 | ZQ warning | a ZQ code trained outside its design range of 10 to 57, kept until the next start |

The state values are 0 idle, 1 prepare, 2 ZQ pull-up, 3 ZQ pull-down, 4 ZQ termination, 5 offset trim, 6 DQS centring, 7 strobe code move, 8 Vref centring, 9 re-phase, 10 framing, 11 wake-up scan, 12 wake-up bisection, 13 wake-up start and 14 DQS re-centring.

## Operation

After reset, write CONTROL.start and wait for STATUS.done or STATUS.error. A full training runs these steps, each with a time-out:

1. The deserializer divider and the read FIFO are re-phased.
2. ZQ calibrates the pull-up against the 240 Ω reference, the pull-down against the calibrated pull-up replica, and the termination against the reference. Each is two 6-bit searches, with every decision taken at both input orders of the comparator, and the code is their middle.
3. The offset of all 16 slicers is trimmed at once with their inputs shorted to Vref.
4. The strobe code is scanned from 0 to find the eye, Vref is centred at that code, and the strobe is scanned again at a Vref with margin. The code is set to the middle of the earliest whole passing run, which has failing codes on both sides.
5. The divider and the FIFO are re-phased, and each pin's word rotation and whole-word delay are found from the framing word 0x00FF.

A training ends in error, with STATUS naming the state, when a code ends at either end of its range, no passing run is found, the framing fails or a state outlasts TIMEOUT. STATUS.valid is set only by a full training without error. A ZQ code outside 10 to 57 sets the ZQ warning but does not end the training, because the calibration still holds the resistances (a 480 Ω reference, for example, trains valid at codes 9, 8 and 9 on the typical model).

Write CONTROL.wake after a supply or temperature move. The wake-up keeps the ZQ, trim and Vref codes and finds the strobe code again: it samples two fine codes of every coarse tap, takes the earliest whole run no longer than about one UI, bisects both edges, moves the code one tap at a time, and re-phases and re-frames. A wake-up without a valid full training ends at once in error and changes no code. Because the ZQ codes are kept, the driver and the termination follow temperature: a slice calibrated at 25 °C and woken at 125 °C or at −40 °C has its pull-down outside 34 Ω ± 10% (codes calibrated at tt held at those temperatures in schematic simulations outside the benches). Start a full training after a large temperature move.

Every count that the training makes is credited to the code applied 9 word clocks earlier (the read latency, which includes one register on the PRBS7 error flags before the sequencer), and a scanned code is held for 4 word clocks, of which the middle two are counted.

| Training, word clocks | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Full training | 1210 | 1252 | 1502 | at most 2048 | logic trained on the model at the corner's parameters |
| Wake-up | 180 | 180 | 220 | at most 256 | the same |
| Strobe code of the full training and of the wake-up | 21, 21 | 29, 29 | 52, 52 | | the same |
| Trainings that ended in error | 0 | 0 | 0 | 0 | the same |

These come from the `blocks` bench on commit e90c994 (`signoff sim signoff/newel.toml blocks --corner CORNER`), whose logic trains on parameters that the same run measured on the schematic blocks. A full training that runs every scan to its end and every move across the whole range would take 2045 word clocks, 3 inside the limit, added up from each state's longest length at the read latency of 9 (not run as a case). The wake-up took at most 230 word clocks over eight strobe phases of one UI in the byte bench (`python3 benches/logic.py`, commit e90c994, model).

![DQS scans of the full training and the wake-up at tt](training_tt.png)

The plot shows the words flagged by the PRBS7 checkers at every strobe code of the full training's two scans and of the wake-up's samples, on the typical parameter set (`benches/plot_training.py` on commit e90c994, model on `tests/cases/model/tt.txt`, which `make model-sets` made from the schematic blocks).

## Electrical characteristics

Figures at the three corners of the sign-off: tt is typical process at 1.8 V and 25 °C; ss is slow process at 1.71 V and 125 °C with the kit's resistors and capacitors high; ff is fast process at 1.89 V and −40 °C with them low. Every figure below is from a simulation of the schematic netlists; the delay line carries the wire loads of its first floorplan's extraction. No figure comes from an extracted layout.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Driver pull-up after ZQ, Ω | 34.0 | 34.2 | 33.8 | 30.6 to 37.4 | blocks |
| Driver pull-down after ZQ, Ω | 34.2 | 34.2 | 34.7 | 30.6 to 37.4 | blocks |
| Termination after ZQ, Ω | 47.6 | 47.9 | 47.4 | 43.2 to 52.8 | blocks |
| Pull-up, pull-down and termination codes of the bench's search | 27, 20, 27 | 51, 51, 51 | 20, 12, 20 | design range 10 to 57 | blocks |
| The same codes from the logic trained on the model | 27, 21, 27 | 51, 51, 51 | 20, 13, 20 | design range 10 to 57 | blocks |
| Vref range, % of VDDQ | 60.0 to 92.5 | 60.0 to 92.5 | 60.0 to 92.5 | 60 to 92.5 by design | blocks |
| Largest Vref step, mV | 9.37 | 8.88 | 9.84 | 9.3 at 1.8 V by design | blocks |
| Vref at the reset code 21, % of VDDQ | 70.84 | 70.84 | 70.82 | 70.8 by design | blocks |
| Vref ladder current at code 63, µA | 71.6 | 52.5 | 93.1 | | blocks |
| Slicer offset after trim, worst of 30 mismatch samples, mV | 2.21 | | | at most 10 | slicer |
| Slicer offset before trim, sigma of 30 samples, mV | 5.10 | | | reported | slicer |
| ZQ comparator offset, sigma of 30 samples, mV | 0.72 | 0.84 | 0.79 | at most 1.5 | blocks |
| Energy per bit with termination and one eighth of the strobe path, pJ | 17.3 | 17.0 | 18.7 | at most 48 at tt | lane |
| Channel insertion loss at 1 GHz, dB | 4.00 | 4.00 | 4.00 | 3.8 to 4.2 | blocks |

The blocks rows come from `signoff sim signoff/newel.toml blocks --corner CORNER` on commit e90c994, the lane rows from `signoff sim signoff/newel.toml lane --corner CORNER` on the same commit, and the slicer rows from `signoff sim signoff/newel.toml slicer` on commit 9c37eec (30 fixed-seed mismatch samples at tt; the slicer and its decks have not changed since). The resistances are taken at VDDQ/2 at the codes of the bench's own search. The Vref ladder current is read once, after the Vref table's last code, 63, one of the lightest codes; the ladder draws most at the middle codes, over twice as much, near the reset code 21 (a DC sweep of the schematic ladder over every code, outside the benches), and the bench does not measure that current.

The pads as IBIS shows them (`ibis/newel.ibs`, written by `make ibis` from the schematic blocks and committed as fe58fae):

| Figure | tt | ss | ff |
|---|---|---|---|
| Driver pad capacitance, mean of sending a one and a zero (C_comp), fF | 884 | 799 | 877 |
| Driver pad capacitance sending a one, a zero, disabled, fF | 710, 1057, 1091 | 683, 916, 1158 | 717, 1037, 1021 |
| Receive pad capacitance at 1 GHz with the pad at Vref (C_comp), fF | 949 | 946 | 942 |
| Driver 20 to 80% rise into 50 Ω to ground, fall into 50 Ω to VDDQ, ps | 38.9, 54.4 | 48.2, 58.6 | 36.7, 58.4 |

The receive pad carries the input switch and both slicers, about 78 fF on the pad and 549 fF behind 32 Ω at tt, besides the pad and its ESD. That load is three times the pad's own, and the switch has not yet been sized for it (Open items).

## Timing

The lane sends 18 words of PRBS7 from the transistor serializer through the driver, the channel and the receive pads into the transistor receiver, with a PRBS7 aggressor on the neighbouring line, at the codes that the logic trained on the model at the same corner. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no bit error rate is claimed from it. The model's margin is an estimate from its statistical eye, with ±4 ps of sinusoidal jitter at 475 MHz common to DQ and DQS, which reaches the slicer through |1 − e^(−j2πf·Td)|, and 2 ps rms of random jitter on each of DQ and DQS.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, of bits compared | 0 of 136 | 0 of 128 | 0 of 136 | 0 | lane, schematic |
| Receive-pad eye height, mV | 606 | 567 | 653 | at least 250 at ss, extracted | lane, schematic |
| Receive-pad eye width, UI | 0.880 | 0.811 | 0.927 | at least 0.55 at ss, extracted | lane, schematic |
| Td, receive pad to slicer clock at the trained code, ps | 1284 | 1778 | 1295 | own row, 750 to 1300 | lane, schematic |
| Strobe code from the logic | 21 | 29 | 53 | | lane, logic on the model |
| Sampling offset of the slicer clocks from the eye centre, ps | −4.5 | −18.0 | 5.3 | | lane, schematic |
| Model eye width, UI, and its difference from the transistors, % | 0.911, 3.5 | 0.910, 12.2 | 0.911, 1.7 | within 20% | lane, model |
| Timing margin at an estimated 1e-12, UI | 0.800 | 0.781 | 0.763 | stretch, at least 0.25 | lane, model estimate |
| AMI eye width at 1e-12, UI, and its difference from the transistors, % | 0.790, 10.3 | 0.806, 0.6 | 0.764, 17.6 | stretch, within 15% | lane, AMI receiver on the model |

The lane rows come from `signoff sim signoff/newel.toml lane --corner CORNER` on commit e90c994. At ss, and at tt on the drawn line, the code-0 strobe path is longer than the start of the eye's earliest run, so the training centres one UI later and Td is over its row (1778 ps at ss on the schematic line; Open items). The lane still carries data without error at ss.

![Receive-pad eye at tt](eye_tt.png)
![Receive-pad eye at ss](eye_ss.png)
![Receive-pad eye at ff](eye_ff.png)

The eyes are drawn from the three lane runs of 9c37eec (`benches/plot_eye.py` on each run's table), whose pad eyes differ from those of e90c994 by less than 0.5 mV and 0.001 UI, over the 136 bits between the second and the eighteenth word, at the Vref that the lane measured.

![Bathtub at tt](bathtub_tt.png)

The bathtub is the model's estimate at tt, drawn by `benches/plot_bathtub.py` on commit e90c994 from `tests/cases/model/tt.txt` at the codes that the logic trains on the same set. Its title states the jitter and noise that it assumes.

The strobe delay line:

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Largest step between successive codes, both edges, ps | 12.1 | 17.2 | 10.2 | at most 25 at ss, extracted | blocks, schematic |
| Smallest step, ps | 9.9 | 12.7 | 7.5 | at least 0, extracted | blocks, schematic |
| Range, code 0 to code 127, ps | 1399 | 1792 | 1115 | at least 600 at ff, extracted | blocks, schematic |
| Code-0 strobe path, receiver + line + tree, ps | 134 + 651 + 280 = 1065 | 173 + 850 + 355 = 1378 | 108 + 507 + 224 = 839 | 640 to 1110 by design | blocks, schematic |
| Strobe duty stack (line rise less fall, tree skew, receiver duty error), ps | 22.8 | 25.6 | 22.2 | own row, at most 30 | blocks, schematic |

A new strobe code is taken on `dqs_load` and applied in the strobe domain on the third rising edge after it, so the code pins must hold from 0.5 ns until 3 ns after `dqs_load` rises. The coarse tap moves one step at a time, and the logic re-phases the deserializer divider after every final code. Note that at ss the block misses that pin window today: the Gray conversion of the coarse bits settles 0.68 ns after the pins change, after the register has sampled, so a load can be missed (Open items).

## Logic implementation

The byte logic has been taken through the stock OpenROAD flow on the kit's sky130_fd_sc_hd cells (`flow/`, the `flow` bench), timed after routing with the wires extracted again at the kit's slow view (1.60 V, 100 °C, maximum RC) and fast view (1.95 V, −40 °C, minimum RC), every cell and net derated by 5%. The kit has no standard-cell view at the ss corner's 1.71 V and 125 °C.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, both views | +0.065 ns at the slow view, `sequencer/state[2]` to `sequencer/state_clocks[6]` | at least 0 |
| Worst hold slack, both views | +0.112 ns, the reset's release into `fast_reset` at the slow view | at least 0 |
| Serializer inputs against the 250 MHz window, setup and hold | +1.52 ns, +0.69 ns | |
| DRC and antenna violations after routing | 0 | 0 |
| Cells, core area | 15,352 cells, 382,010 µm² at 40% utilisation | |

These come from `signoff sim signoff/newel.toml flow` on commit e90c994, 2 threads, which took 25.6 minutes and 46.1 CPU-minutes. The controller's side of the timing is in the README (Logic flow): the register bus and transmit words arrive 0.5 to 2.0 ns after `clock`, and every output to the controller or the analog is valid 2.0 ns before the next `clock` edge.

## Corners

| Corner | Process | VDD and VDDQ | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 25 °C | typical |
| ss | slow | 1.71 V | 125 °C | high |
| ff | fast | 1.89 V | −40 °C | low |

These three are signed off. The block bench was also run at four crossings of the ranges (ss cold, ff hot at low supply, and the passives crossed), where the strobe's duty stack leaves its 30 ps at ss cold and at ff hot; those results are in `doc/crossed-corners.md`. The byte bench trains after supply moves of ±5% and after a move from −40 to 125 °C on parameter sets made at those conditions, and every such wake-up carries data without error, but some leave Td outside its row (Open items).

## Models

| View | File | Built or written by | What it holds |
|---|---|---|---|
| Behavioural model | `model/` | `make build` | driver, channel, termination, Vref, slicers and strobe path as equations; its command prints eye, Td, offset and margin at any codes |
| IBIS | `ibis/newel.ibs` | `make ibis` | driver (3-state) and receiver models at typ (tt), min (ss) and max (ff) |
| AMI receiver | `ibis/newel_rx.ami`, `build/model/newel_rx_ami.so` | `make build` | the strobe path as a delay of Td, with the jitter that the tree does not cancel as Rx_Clock_Recovery outputs |

Copy `newel_rx_ami.so` and `newel_rx_channel.spice` from `build/model/` beside `newel.ibs` to use the AMI receiver, and give its `parameter_file` as an absolute path to a model parameter set (`model_parameters.txt` of a blocks or lane run, or a set made by `make parameters`). The IBIS file claims no compliance with a standard. It cannot hold the switch's 32 Ω in series with the slicers, the driver's capacitance in each state or the strobe receiver, and it has no supply-current keywords. The AMI receiver takes Td from a model parameter set made from the schematic line, so on the drawn line Td at tt is about one UI longer than it returns. It returns no clock times, because the AMI version that it declares has no input for a forwarded strobe, and it leaves out the input switch, the slicers' noise and offset, and crosstalk. The README gives their keywords and parameters.

## Layout

![Delay line layout](dqs_delay_line_layout.png)

The delay line is the one block drawn so far, by `layout/dqs_delay_line.py` on `klayout.db`, 276.4 by 21.3 um (5,875.6 um2), plotted by `make layout-plot` on commit f062c45. Its 18 tap slices and the fine stage stand at the left of three rows, and the last multiplexer gate, the pipeline register, predecode, code register and synchronizer follow to the right. It passes DRC in the kit's KLayout deck and in Magic and LVS against the schematic. The `blocks` and `lane` benches still simulate the schematic, because on its extracted netlist the lane's reduced description did not settle at code 64 at tt. Its own sign-off (`signoff run signoff/dqs_delay_line.toml` on f062c45) gave a range of 1217 ps at ff against at least 600 and ended SIGNOFF PASS.

## Channel

![Channel insertion loss](channel_loss.png)

The channel is the project's own model of a controller package, 150 mm of 40 Ω board stripline and a DRAM package, as a coupled RLGC ladder with skin and dielectric loss (`benches/channel.spice`). It loses 4.00 dB at 1 GHz with 200 fF at each end. The plot compares the ngspice ladder with the line model (`benches/plot_channel.py` on commit 134f33e). No compliance with a standard is claimed.

## Open items

The rows below are not met, or not built, and stand in `signoff/pending` with their reasons.

| Item | Figure today | Source |
|---|---|---|
| Rows on the extracted layout (delay step, range and monotonicity, slow-corner pad eye) | measured on the schematic, above; on the extracted line the lane's reduced description stopped at tt (code 64 not settled by 1.17 ps against 1) | blocks and lane, schematic; lane on f062c45, extracted |
| Td at ss, and at tt on the drawn line, in the lane and at both trainings' codes | at ss 1778 ps in the lane, 1788 ps at both trainings' codes, against 750 to 1300; the code-0 path is 1378 ps against 1110. On the drawn line the code-0 path is over its window at tt as well, so Td at tt falls one UI late there | lane and blocks on e90c994, schematic and model; the drawn line at tt: a whole-lane simulation of the extracted line, outside the benches, which do not simulate the drawn line |
| Td after supply and temperature moves | 1804 ps from tt 1.8 V to 1.71 V, 1307 ps to 1.89 V, 1795 ps from ss to 1.89 V and 1791 ps from −40 to 125 °C at tt (1299 ps from ff to 1.71 V is inside) | byte bench on e90c994, model |
| AMI eye against the transistors at ff (stretch) | 17.6% against 15% | lane, AMI receiver on the model |
| Receive-pad load | 78 fF, and 549 fF behind 32 Ω at tt | blocks, schematic |
| ZQ replica legs, pin and select | not built; the byte bench takes ZQ decisions from the model | |
| One divider for the byte, with its reset retimed to the strobe | not built; the lane has one live slicer pair | |
| Strobe code changes on the running strobe | `make walk` keeps every edge and reads back every load at tt, ss and ff on the schematic (shortest low pulse 385.8 ps at ss against 368); not run on the extracted line | `make walk` on 5d17ee8, schematic |
| Transmit pad in the model | the driver's own pad load of 0.7 to 1.2 pF is not yet in the model, which places 200 fF there | `make ibis`, schematic |
| CI time | the clean-clone CI run of 9ad1578 took 31.4 minutes on 8 cores and 223.0 CPU-minutes on the machine of 2026-12-22, and 24.9 minutes and 164.2 CPU-minutes on an earlier machine, against 30 and 150 | `.ci/run` |
