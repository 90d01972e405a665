# DQS delay line: code pins missed at ss

The line states that its code pins must be valid from 0.5 ns after `load` rises. At ss the Gray gates made that window too short, so the register could sample a coarse bit before it had changed and keep the old tap.

## What failed

The coarse bits pass a code input buffer (0.42/0.84 um inverters) and an exclusive-OR gate (two 0.84 um PMOS in series, 0.42 um NMOS) before the register. Each Gray node carries 9.4 to 10.5 fF of route. In a scratch deck of the schematic at ss with the tree root as load, walking every one-tap step up and down with the fine code changing too and the pins changing with `load`, the Gray nodes crossed mid-rail up to 646 ps after the pins (`gray4` on the step from code 55 to 40), against 69 to 98 ps for the fine bits, which go straight to the register. The same deck put the register's clock (`sync2`) 1.26 ns after `load` at the earliest phase. With pins 0.5 ns after `load`, as the line asks, a rising Gray node reached mid-rail about 1.15 ns after `load`, and the register's master node lagged it by another 50 to 100 ps, so a load at the synchronizer's earliest phase was missed.

## Fix

| Gate | Before (N / P, um) | After (N / P, um) |
|---|---|---|
| code input buffer, both inverters (`dqs_delay_code_input`) | 0.42 / 0.84 | 1.26 / 2.52 |
| exclusive OR, every device (`dqs_delay_xor`) | 0.42 / 0.84 | 1.26 / 2.52 |
| `gray6` inverter (`xgi6n`, `xgi6p`) | 0.42 / 0.84 | 0.84 / 1.68 |

The sizes were chosen for the present wire estimates, which come from the first floorplan's long routes. The same scratch walk then gave the following Gray node times after the pins (schematic, one run a corner).

| Corner | Slowest Gray node after the pins | Slowest before |
|---|---|---|
| ss (1.71 V, 125 °C) | 327 ps | 646 ps |
| tt (1.8 V, 25 °C) | 276 ps | 530 ps |
| ff (1.89 V, −40 °C) | 232 ps | not run |

## Pin window at ss

A second scratch deck (schematic, ss, tree root as load) alternated codes 55 and 40, the slowest Gray change found above, in 7 ns slots so that the line had settled at each load. Each load was placed a given time before the fall of `fine_clock`, from 143 to 179 ps, across the synchronizer's sampling edge. A load 159 ps before the fall was taken a period later, and one 164 ps before it was taken at once, with `sync2` rising 1.354 to 1.364 ns after `load`, the earliest the register samples. The pins were then moved later in steps.

| Pins after `load` (mid-rail to mid-rail) | Result at the earliest phase |
|---|---|
| 0.43 ns | every load taken |
| 0.73 ns | every load taken |
| 0.78 ns | every load taken |
| 0.80 ns | `gray4` missed on 55 to 40 (register held 48) |
| 0.83 ns and 0.93 ns | `gray4` missed on 55 to 40 |

The pin window at ss is therefore 0.78 ns after `load`, against the 0.5 ns stated. A load that arrives while the previous code is still changing the output phase can shorten the period by a tap, about 0.11 ns at ss, which leaves about 0.17 ns of margin over the stated time.
