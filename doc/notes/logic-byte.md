# Byte logic

The byte logic drives eight DQ serializers and the DQS serializer, takes eight deserialized DQ
pins back through a FIFO, and trains the analog codes of the byte. It is synthesisable
SystemVerilog under `rtl/`, one module a file, with `newel_byte` on top. Words are 16 bits a pin on
the 125 MHz word clock (`clock`), bit 0 first. The last 2:1 and 1:2 stages run on the 250 MHz clock
(`clock_fast`), which the bench supplies in phase with `clock`. Read data arrives on `word_clk`
from the deserializer's divider, which runs from the delayed strobe, so its phase follows the
delay code.

| Module | Function |
|---|---|
| `newel_byte` | top: pins, codes to the analog, status |
| `newel_sequencer` | full training and wake-up, with a time-out in every state |
| `newel_registers` | register block |
| `newel_serializer` | 2:1 from the word clock to 8 bits a 250 MHz clock, for the eight DQ and the DQS |
| `newel_read_fifo` | 8-entry FIFO from `word_clk` to `clock_fast`, free-running Gray write pointer |
| `newel_deserializer` | 1:2 from 8 bits a 250 MHz clock to a 16-bit word |
| `newel_bit_align` | rotation and whole-word delay of one pin, and the framing-word detector |
| `newel_prbs7_generator`, `newel_prbs7_checker` | PRBS7 (x^7 + x^6 + 1), 16 bits a clock; the checker locks by itself and counts errors |
| `newel_reset_sync` | reset release for the `clock_fast` and `word_clk` domains |

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| `clock`, `clock_fast`, `reset_n` | in | 1 | 125 MHz, 250 MHz in phase, reset (low, asynchronous) |
| `register_write`, `register_address`, `register_write_data` | in | 1, 4, 32 | register writes on `clock` |
| `register_read_data` | out | 32 | the addressed register |
| `transmit_data` | in | 8 x 16 | controller words, sent when neither training nor PRBS is on |
| `receive_data` | out | 8 x 16 | aligned words, every pin at one latency |
| `dq_serial`, `dqs_serial` | out | 8 x 8, 8 | to `tx_serializer` d7..d0, launched on the falling edge of `clock_fast`, d0 first; DQS sends 1010 |
| `driver_enable` | out | 1 | low during ZQ calibration |
| `word_clk`, `dq_deserialized` | in | 1, 8 x 8 | from the deserializers, q0 earliest |
| `divider_reset` | out | 1 | re-phases the deserializer divider, high for two clocks |
| `calibrate` | out | 1 | shorts the slicer inputs to Vref (`rx_input_switch` cal) during trim |
| `code_pullup`, `code_pulldown`, `code_odt`, `code_vref` | out | 6 each | driver, termination and Vref codes |
| `code_trim_rise`, `code_trim_fall` | out | 8 x 6 each | one trim code a slicer |
| `code_dqs`, `dqs_load` | out | 7, 1 | delay code; `dqs_load` is high for one whole word clock with each new code |
| `zq_clock`, `zq_swap`, `zq_select` | out | 1, 1, 2 | comparator clock, input swap, and the comparison (0 pull-up against the resistor, 1 pull-down against the pull-up replica, 2 ODT against the resistor) |
| `zq_out` | in | 1 | comparator output, high when the leg on test is too weak (with `zq_swap` low); synchronised inside |
| `done`, `valid`, `error` | out | 1 each | as in STATUS |
| `word_error` | out | 8 | a PRBS7 mismatch in each pin's deserialized word, flagged two clocks after that word and before framing |

## Registers

| Address | Register | Bits |
|---|---|---|
| 0 | CONTROL | 0 start (full training), 1 wake, 2 prbs_enable, 3 override, 4 clear PRBS counts; start, wake and clear act once |
| 1 | STATUS | see below |
| 2 | VREF | 5:0 code, reset 21 |
| 3 | ZQ | 5:0 pull-up, 13:8 pull-down, 21:16 ODT, reset 32 each |
| 4 | DQS_DELAY | 6:0 code, 14:8 left edge, 22:16 right edge |
| 5 | FRAMING | 4 bits of rotation a pin, pin 0 lowest |
| 6 | TRIM | 11:8 slicer index (2 x pin, plus 1 for the falling-edge slicer), 5:0 its code, reset 32 |
| 7 | PRBS_ERRORS | 2:0 pin index, 31:16 its error count (saturating) |
| 8 | TIMEOUT | 11:0 time-out of every state in word clocks, reset 1023 |
| 9 | WORD_DELAY | 2 bits of whole-word delay a pin, pin 0 lowest |

Every write of CONTROL sets prbs_enable and override from its bits. Start and wake are ignored
while a training runs. Code registers take bus writes only while override is set. A bus write of DQS_DELAY raises
`dqs_load` with it.

STATUS holds the result of the last training and the state of the sequencer and the FIFO:

| Bits | Field | Meaning |
|---|---|---|
| 0 | done | the last training ended without error |
| 1 | valid | a full training ended without error, and no start or error came since |
| 2 | error | the last training ended in error, kept until the next start |
| 3 | time-out | the error was a state that outlasted TIMEOUT |
| 7:4 | failed state | the state that ended in error |
| 11:8 | state | the sequencer's state now |
| 12 | FIFO error | the FIFO distance left 2 to 6 |
| 15:13 | FIFO distance | entries between the FIFO's writer and reader |
| 16 | ZQ warning | a ZQ search trained a code outside the design range (10 to 57), kept until the next start |

The ZQ warning does not end the training. A 480 ohm reference, for example, trains done and valid
on the tt set with codes 9/8/9 and sets it.

The state fields use these values:

| Value | State |
|---|---|
| 0 | idle |
| 1 | prepare (divider and FIFO re-phased before a full training) |
| 2, 3, 4 | ZQ pull-up, pull-down, ODT |
| 5 | offset trim |
| 6 | DQS centring at the reset Vref |
| 7 | strobe code move, and the wake-up's edge measurements |
| 8 | Vref centring |
| 9 | re-phase |
| 10 | framing |
| 11 | wake-up scan |
| 12 | wake-up bisection |
| 13 | wake-up start |
| 14 | DQS re-centring at the wake-up's Vref |

## Full training

A full training starts with a write of CONTROL.start. The sequencer re-phases the divider and the
FIFO, then runs the steps below. Every count that comes back through the receive path is credited
to the code that the sequencer wrote `Latency` clocks earlier (9 clocks). A scanned code is held
for 4 clocks (`Dwell`), and only the flags of the second and third are counted, which come 8 and 9
clocks after the code register changes. A code's first flag comes 6 or 7 clocks after that change,
depending on the strobe's phase, so its first word can still hold the previous code's bits and its
last word the next code's (`doc/notes/logic-scan-count-window.md`).

| Step | Method | Clocks on the tt set (model) | At most |
|---|---|---|---|
| Prepare | divider reset, then FIFO restart | 10 | 10 |
| ZQ pull-up, pull-down, ODT | two 6-bit SARs each, every decision taken at both settings of `zq_swap`. The first keeps a bit only when both find the leg too weak, the second clears it only when both find it strong enough, and the code is the middle of the two results, summed in 8 bits | 156 each | 156 each |
| Offset trim | 6-bit SAR on all 16 slicers at once with the inputs on Vref; the latency is waited out after every step, then ones are counted for 8 clocks | 121 | 121 |
| DQS centring | at the reset Vref, codes from 0 up, 4 clocks a code; the earliest passing run of at least 4 codes with a failing code on both sides; the scan stops at its end | 161 | 521 |
| Vref centring | at the centre of that run, codes from 0 up, 4 clocks a code, midway between the failing codes around the first passing run (a range end counts as failing) | 229 | 265 |
| DQS re-centring | Vref set halfway from the trained code to the last passing Vref code, where the wake-up scans, then codes from 0 up as in DQS centring; the run found is kept (edges in DQS_DELAY, width for the wake-up), and the trained Vref is written back | 161 | 521 |
| Moves | to the first run's centre, down to code 0 and to the kept run's centre, the coarse tap one step at a time, a load every other clock | 18 | 99 |
| Re-phase | divider reset, then FIFO restart | 10 | 10 |
| Framing | see below | 31 | 31 |
| Whole training | | 1211 | 2046 |

The clocks come from `build/logic/obj/newel_byte_bench tests/cases/model/tt.txt` with
`NEWEL_BENCH_TRACE` set (model, read latency 9, with the framing check of
`doc/notes/logic-framing-word-delay.md`). The same run took 1249 clocks on the ss set and 1511 on
the ff set, where the first run lies late in the range. The last column adds up every scan run to
its end and every move across the whole range, 2 clocks inside the 2048 allowed. The latency of 9 added a clock to each scan's tail, to the trim's last step and to the
start of each move.

The first DQS scan only places the strobe for Vref centring. At the reset Vref the eye is so open
at some corners that code 0 passes, and the earliest run, which has no failing code below it, is
skipped (`doc/notes/logic-dqs-scan-vref.md`). The strobe code that the training keeps comes from
the second scan, at the Vref and with the run rule that the wake-up uses, so both trainings find
the same run.

A code that ends at either end of its range, a missing run or a framing fault ends the training
in error. So does a state that outlasts TIMEOUT, which also sets STATUS.time-out. STATUS.valid is
set only at the end of a full training without error, and reset, a start and every error clear it.
Errors stay set until the next start. A training that fails while the scans' Vref is applied
writes the trained Vref back.

A ZQ search that finds no reference (no trial too weak in its first pass, as with an open resistor)
or whose middle reaches 63 (every trial too weak, as with a shorted one) fails in its own state and
leaves its code at the reset value 32 (`doc/notes/logic-zq-midpoint-wrap.md`). A ZQ state that
times out leaves its last trial.

## Wake-up

A write of CONTROL.wake keeps the ZQ, ODT, trim and Vref codes. If STATUS.valid is clear it ends at
once in error and changes no code. Otherwise the sequencer sets Vref halfway from its trained code
to the last passing Vref code of the full training, the Vref of the full training's second DQS
scan, where the failing gap between eyes is wide enough for samples half a tap apart. It walks the
coarse tap down to code 0, samples fine codes 0 and 4 of every tap (4 clocks a sample, counted as
in the full training), takes the earliest whole passing run no longer than one and a quarter times
the width of the run that the full training kept (about one UI), bisects the right and then the
left edge within those four codes, writes the trained Vref back, moves to the midpoint one tap at
a time, re-phases the divider and the FIFO and redoes framing. Each bisection step holds its code
until its count is in, and after a downward move it discards one more clock before it counts,
because the shortened strobe phase can upset that word (`doc/notes/logic-wake-downward-move.md`).
The wake-up took 185 clocks on the tt and ss sets and 229 on the ff set (model, the run above),
and at most 234 over the eight strobe phases of one UI in the byte bench's R1 case on the tt set
(`python3 benches/logic.py`). In those runs its right edge equals
the full training's on all three sets (36, 41 and 72), and its left edge lies at most two codes
below, so the wake-up's code is at most one below the full training's (29 against 30 on the ss
set).

## Framing

The transmitter sends a framing word of 0x00FF every fourth word and zeros in between, starting
with zeros. Each pin's detector looks for a zero, eight ones and eight zeros in its last 33 bits
and gives the rotation that turns them into 0x00FF. Over one period the sequencer records in which
clock each pin found the word, delays every pin by whole words to the latest of them, and then,
from the fifth clock after the write, when a pin delayed by two words shows its new rotation,
requires all eight aligned words to agree for four clocks with exactly one framing word among
them. Any pin that misses its word, finds it twice or disagrees ends the training in error.
Because the word delay is trained too, pins whose dividers start on different strobe edges still
deliver the same word on the same clock.

## Byte bench

`python3 benches/logic.py` builds the model library and the verilated byte bench under
`build/logic`, runs the cases below on `tests/cases/model/tt.txt` and the Icarus reset test, and
prints `failures` and `reset_unknowns`. `python3 benches/logic.py --train PARAMETERS` prints the codes
and training clocks of one full training and one wake-up on any set. In that run pin 0 stands for
the lane, so its slicers carry no offset and it has no skew, and `code_dqs` is the code after the
wake-up, which the lane applies. The run also prints the strobe code of each training
(`code_dqs_full`, `code_dqs_wakeup`) and the model's Td at each (`td_full_ps`, `td_wakeup_ps`:
receiver, delay line at the code and tree, from the set's parameters), and the run that each
training chose as Td at its first and last passing code and at the code chosen
(`full_run_start_ps`, `full_run_end_ps`, `full_run_centre_ps` and the same for `wakeup`). After its
cases, `python3 benches/logic.py` prints those runs for every committed set. With `--scan FILE` it writes
the errors counted on every scanned code, the full training's first scan as `first`, its kept scan
as `full` and the wake-up as `wake`. Setting `NEWEL_BENCH_TRACE` makes the bench print every
training and the clocks of each state. The model is built from `model/`, or from the folder that
`NEWEL_MODEL_SOURCE` names.

The bench stands in for the analog between the 8-bit ports. Each received bit is a transmitted bit
delayed by the pin's rotation, the divider's strobe edge and the whole bits by which the strobe
samples late, and is flipped with the model's bit-error probability at the sampling instant of
its slicer (rising edge for even bits), with the Vref code, the trim code and the slicer's seeded
offset. In calibration each slicer gives the model's output with its offset, trim and a seeded
noise draw. ZQ decisions come from the model with a comparator offset of twice its sigma, with the
swap applied at the comparator's inputs. For the count window case the bench can mark one strobe
code, whose bits are then random while every other code's bits are right. Every code that the
bench uses is read from the verilated logic's ports and checked against its registers at the end
of each training.

| Case | Pass figure |
|---|---|
| Full training at the set's corner | done and valid in at most 2048 clocks with the ZQ warning clear; ZQ codes within one of the model's search, every trim code within one of the best code; strobe code within one of the model's centre at the Vref of the kept scan; Vref within one of the model's Vref centre at the strobe code where Vref was scanned; 20,000 words a pin of PRBS7 without error; 2,000 changing words on every pin; wake-up in at most 256 clocks, at the Vref of the full training's kept scan and within 8 codes of its strobe code, then PRBS7 without error |
| Read latency | the first error flag comes `Latency` - 2 clocks after a code register change, from the trained code to two codes past the model's first failing code above it |
| Missing 240 ohm resistor | full training ends in error at ZQ pull-up with done and valid clear; a wake-up, and a wake-up straight after reset, end in error with done clear and no code changed |
| ZQ reference shorted (1 ohm) and open (1 Mohm) | on the tt, ss and ff sets: full training ends in error at ZQ pull-up with done and valid clear and the pull-up code at 32 |
| ZQ warning | a 480 ohm reference on the tt set: full training done and valid with the ZQ warning set |
| Time-out | with TIMEOUT at 50, the ZQ pull-up state times out: error and time-out set, done clear, and the training counts 11 x 50 clocks |
| DR3 eye moved by -8, 0 and +8 codes | strobe code within one of the model's centre at the Vref of the kept scan; ZQ codes with the comparator offset negative; a trim code below 32 and one above |
| DR5 rotations | each pin a different rotation, ascending and descending: every word of every pin after full training and wake-up; a garbled framing word ends in error in framing |
| DR6 `word_clk` phases | 16 phases of the 250 MHz clock, drifting with the strobe code during centring: no word lost or repeated, FIFO distance within 2 to 6 |
| DR6 count window | at each of those phases, a code 4 below, 4 above and at the trained one, held for one dwell with every bit random between two error-free codes 4 apart: its flags cover the two counted clocks, and those of a neighbour a dwell away miss them |
| R1 strobe delay over one UI | 8 phases, no skew between pins: full training, wake-up and PRBS7 without error each, wake-up in at most 256 clocks |
| R3 skewed pins | pins skewed by +180, -180, +135, -135, +90, -90, +45 and -45 ps: each training's strobe code inside the other's run, PRBS7 without error after each, wake-up in at most 256 clocks |
| R2 dividers | each pin's divider released on its own strobe edge: every word of every pin after full training and wake-up |
| P6 upset after downward moves | at 16 `word_clk` phases, every bit taken 3.5 to 6 ns after a downward load of the strobe code is random during the wake-up: the wake-up ends with the code, edges and clocks of the same run without upsets, then PRBS7 without error |
| DR2 supply moves | trained at tt 1.8 V, woken at 1.71 V and 1.89 V; trained at ss 1.71 V and woken at 1.89 V; trained at ff 1.89 V and woken at 1.71 V: wake-up in at most 256 clocks, then PRBS7 without error. The wake-up's run and the model's run at the wake-up's Vref are printed beside them |
| DR15 | trained at -40 C, woken at 125 C (tt): as DR2 |

A case whose parameter set is missing fails. A case that fails is printed as a listed miss and
counted in `failures`.
