# DQS delay line: code walk

The walk (`make walk`, outside CI) loads codes into the line while the strobe runs, with the tree and its slicer-pair loads behind it, and checks that no code is missed, no strobe edge is lost and no clk0 pulse is shorter than the slicers and the deserializer need. Each load comes at the next of eight phases of the strobe, 3.25 to 3.75 ns after the one before.

| Sequence | Loads | Pins after `load` | What it exercises |
|---|---|---|---|
| step | 254 | with `load` | single codes 0 to 127 and back |
| scan | 62 | with `load` | the wake-up scan, fine codes 0 and 4 of every tap, up and down |
| bisection | 68 | with `load` | bisection inside taps 2, 9 and 15, the coarse code one tap at a time between them, then down and up one tap at a time |
| late | 62 | 0.5 ns | every tap boundary crossed both ways with all three fine bits changing (codes 8k+7 and 8k+8) |

The code pins and `load` come from the same kind of source through two inverters, so "with `load`" is how the logic drives them and "0.5 ns" is the latest time the line allows. The first code of every deck is loaded twice, because the operating point can leave `sync2` high so that the first load is never taken. After every load the bench reads the register (`cb0` to `cb6`) 1.0 ns after `sync2` rises and the tap selects and unit lines (`sel0` to `sel15`, `fine0` to `fine2`) 2.75 ns after it, and fails when either disagrees with the code loaded or `sync2` does not rise. It also times every unit line against the fall of `bus` before it and fails above 300 ps.

## Pulse minimum

A one-tap downward move shortens the phase in flight by a tap, which no select timing avoids. The shortest phase that the strobe's loads take is measured by `make strobe-pulse`: the tree with the lane's loads (both slicers and the deserializer on pair 0, dummy loads on the other seven) is driven by the line's output stage from a source with 60 ps edges, and one low phase, or one high phase, is shortened with every later edge coming that much earlier, as after a downward move. The slicers see a PRBS7 stream of ±20 mV about Vref, the input at which their decision time is specified, with trim at code 32, and across the short phase each slicer must decide the opposite of its last bit while the input holds. Every decision is read where the deserializer takes it, every word at `word_clk`, and the divider's state after the last edge.

Run at ss (1.71 V, 125 °C) on commit 5210995 with the bench of 071e10a, schematic:

| Phase at the source | Low phase at clk0 | Result | High phase at clk0 | Result |
|---|---|---|---|---|
| 500 ps (reference) | 491 ps or more, either phase | works | | |
| 400 ps | 381.3 ps | works | 402.3 ps | works |
| 350 ps | 317.3 ps | works | 343.3 ps | works |
| 325 ps | 280.3 ps | one bit wrong | 311.1 ps | works |
| 300 ps | 236.7 ps | one bit wrong | 275.9 ps | one bit wrong |
| 275 ps | 180.4 ps | one bit wrong | 235.7 ps | one bit wrong |
| 250 ps | clkb0 loses an edge | fails | 185.3 ps | one bit wrong |

The wrong bit is always the decision on the edge that ends the short phase, made by the slicer that precharges during that phase, so precharge sets the limit. The divider kept its count in every deck, down to a 180 ps phase. The tree shortens a low phase more than a high one (400 ps at the source becomes 381 ps low at clk0). The walk holds every clk0 pulse to the shortest phase that worked plus 50 ps, which covers the 36 to 44 ps step to the first phase that failed and the tree's drawn wiring: 368 ps low and 362 ps high.

## On the repaired line

Walks on commit 5d17ee8 (schematic, one ngspice run at a time at ss and tt side by side, two at ff, pins at most 10 ps after `load` in the first three sequences and 508 to 510 ps in the late one). The loads read back include the repeated first load of each of the twelve decks.

| Corner | Loads read back | Codes missed or wrong | Strobe edges | clk0 edges | Shortest high | Shortest low | Unit lines after `bus` | CPU time |
|---|---|---|---|---|---|---|---|---|
| ss (1.71 V, 125 °C) | 458 | 0 | 1615 | 1615 | 458.3 ps | 385.8 ps | 276.6 ps | 59 min |
| tt (1.8 V, 25 °C) | 458 | 0 | 1615 | 1615 | 479.6 ps | 414.1 ps | 215.2 ps | 60 min |
| ff (1.89 V, −40 °C) | 458 | 0 | 1618 | 1618 | 471.0 ps | 445.7 ps | 164.9 ps | 72 min |

The shortest low pulses come from the one-tap downward moves of the bisection's descent (385.8 ps at ss, 414.1 ps at tt, 445.7 ps at ff), as expected from a half period less one tap. Single steps across a tap boundary move the delay by an eighth of a tap and leave at least 487 ps at ss. The late pins were taken on every load at every corner.

## Earlier walks

These walks were made on earlier forms of the line and failed. They are kept for the causes they showed.

| Line | Corner | Strobe edges | clk0 edges | Shortest high | Shortest low | Cause |
|---|---|---|---|---|---|---|
| before the pipelined select, schematic | ss | 205 (bisection) | 203 | 477 ps | 396 ps | bisection jumped 7 and 6 taps, which the sequencer never does |
| pipelined select, old multiplexer, schematic | ss | 1366 | 1326 | 23.4 ps | 325.7 ps | select flop setup for a rising select (`dqs_delay_line-select-setup-ss.md`) |
| same | tt | 1373 | 1371 | 503.7 ps | 325.9 ps | first loads of two decks from the power-up code |
| rebuilt fine stage, commit 4cd3367, schematic | ss | 1389 | 1386 | 463.0 ps | 373.9 ps | code 43 missed by the register (`dqs_delay_line-pin-window.md`), then a two-tap jump |
| same | tt | 1391 | 1389 | 482.4 ps | 177.4 ps | first load not taken with `sync2` high from the operating point, then a four-tap jump |
| same | ff | 1391 | 1391 | 471.9 ps | 445.5 ps | passed |

Those walks counted no load that the register or the line missed, set the pins 0.5 ns after every `load`, loaded the first code once and held every pulse to a fixed 400 ps. On commit 4cd3367 the unit lines also switched up to 349 ps after the fall of `bus` at ss (`dqs_delay_line-fine-lines-ss.md`), so a first edge after a downward move could carry part of the fine code. A short check of the present bench on that line (codes 40 and 55 alternating at ss, pins 0.5 ns after `load`, scratch run) failed on its 349.2 ps unit lines and a 268.3 ps low pulse; its eight loads missed no code, because none came at the synchronizer's earliest phase.
