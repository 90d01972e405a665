# Delay line monotonic over corners

## Attempt one

The blocks bench at ff measured a step of -0.84 ps from code 7 to code 8, so the line is not monotonic at the fast corner, while the smallest step is 9.4 ps at ss. The seven fine steps add 0.137 of a tap at ff against 0.117 at ss, so the fine range nearly fills a tap at ff and every coarse boundary there steps by only 0.7 to 2.4 ps. Shrinking the fine unit would push the ss boundary step from 18.9 ps towards the 25 ps limit, so the fix has to make the fine load track the tap over corners.

## Attempt two

The line was rebuilt so that the fine load is of the tap's own kind. Each unit is the gate of an NMOS and a PMOS, like the inputs that load a tap node, with its channel on a code line instead of behind a pass gate, so no switch resistance shields it at ss. The units sit on the last multiplexer node (`bus`) and on `fine_a`, which switch in opposite directions. Estimated wire loads were added at 0.1 fF/um: 10 um on every tap node, 4 um on every mid node, 5, 10 and 20 um on the three multiplexer levels, 10 um on each fine node and 30 um on each unit line. Tap 0 is now the line input and the multiplexer is one level shorter, so code 0 takes 532 ps at ss against 679 ps before.

The ratio below is the tap step over the fine range of that tap (code 8k+8 less 8k, over code 8k+7 less 8k). The line is monotonic while it stays above 1, and the step at ss stays within 25 ps while it stays below T/(T - 25 ps), about 1.30.

| Corner | Ratio, rising | Ratio, falling | Smallest step | Largest step |
|---|---|---|---|---|
| tt | 1.015 to 1.091 | 1.117 to 1.221 | 1.2 ps | 14.9 ps |
| ss | 1.078 to 1.144 | 1.086 to 1.200 | 6.9 ps | 20.1 ps |
| ff | 1.020 to 1.074 | 1.094 to 1.220 | 1.2 ps | 11.8 ps |

Figures are from the full 128-code table on the schematic, both edges, each code read back from the register. The line is monotonic at every corner and the largest step at ss is 20.1 ps, so the rows pass on the schematic. The margin on the ratio falls short of 10%: 7.8% below and 8.6% above at ss, and 2.0% below at ff. The lowest ratios belong to tap 0, whose rising step is about 3 ps shorter than the others probably because the receiver output stage (1 and 2 um) drives the line input more weakly than a chain cell (1.2 and 2.4 um) drives its tap. Away from tap 0 the rising ratio is at least 1.05 at ff. Three spreads use up the window: the fine range is 6 to 9% larger on rising edges than on falling ones at every corner, falling tap steps vary by about 6% from tap to tap, and the ratio moves about 4% between ss and ff.

## Attempt three

The receiver output stage was widened from 1 and 2 um to 1.6 and 3.2 um, with the bench source of the line tables changed to match, to test whether a weak drive on the line input shortens the first tap. It does not: the first rising tap step went from 62.4 to 61.8 ps at ff and from 79.7 to 78.0 ps at tt, against a fine range of 61.7 and 78.1 ps, so code 7 to 8 stepped by -0.1 ps at tt. The receiver was left as it was. These figures come from the reduced description (16 taps and the fine codes of tap 0) on the schematic.

The rows pass on the schematic with attempt two, and the ratio margin stays below 10%. The next things to try are a first tap whose multiplexer input is loaded like the others and a split of the unit between `bus` and `fine_a` that evens the fine range of the two edges.

## Attempt four

The fine units were moved off `bus` and `fine_a` onto a copy of the chain cell behind the multiplexer, whose mid-like and tap-like nodes carry a tap's own loads and wiring (an idle select flop's clock inputs, an idle first-level multiplexer input and the next cell's inverter). Each node carries seven units of NMOS and PMOS gate with their channels on the code lines, at 0.42 um wide and 0.61 to 0.86 um long. A cell in front of tap 0 drives it like every other tap, and taps 0 and 1 carry an idle select flop's clock inputs. The chain inverters were widened from 1.2/2.4 to 1.6/3.2 um, so the ss tap is 113 ps against 128 ps with the narrow ones under the same wiring. Each tap node and each mid node carries 3.0 and 2.5 fF of estimated wiring, and every other net the first floorplan's extracted value.

The figures below come from settled-edge tables on the schematic (all 128 codes, both edges, the third output edge after each code is applied, the fourth within 0.2 ps of it), with the select and fine code lines held by sources and the control section's flops left in place as loads.

| Corner | Ratio, rising | Ratio, falling | Smallest step | Largest step | Range |
|---|---|---|---|---|---|
| tt | 1.142 to 1.155 | 1.122 to 1.143 | 9.5 ps | 11.9 ps | 1399 ps |
| ss | 1.116 to 1.128 | 1.123 to 1.159 | 11.7 ps | 15.8 ps | 1793 ps |
| ff | 1.139 to 1.158 | 1.106 to 1.123 | 6.7 ps | 9.7 ps | 1115 ps |

Every tap's fine range lies between the largest tap less 25 ps and the smallest tap, on both edges, at every corner. The ratio tracks the tap over corners within 5%, because the units and the tap sit on the same kind of node. The margin is 11.6% below and 10.1% above at ss and 10.6% below at ff, so the 10% aimed at is met at the locked corners on the schematic. The falling steps across the second-level groups (taps 3, 7 and 11, 115 ps against 112 ps at ss) set the upper limit, and the fine range of the falling edge is 3% larger than that of the rising one at ff and 1% smaller at ss, which the split of NMOS and PMOS between the two unit cells trades between the corners.

At the four crossed corners the same deck timed the 16 taps at fine codes 0 and 7 on both edges. The fine window holds at each of them. The line has no kit resistor or capacitor, so the two crossings of the passives repeat the locked ss and ff figures.

| Crossing | Ratio, rising | Ratio, falling | Largest step at a tap boundary | Fine range against the largest tap less 25 ps |
|---|---|---|---|---|
| ss, 1.71 V, −40 °C | 1.260 to 1.279 | 1.196 to 1.231 | 24.1 ps | 86.4 against 85.5 ps (rising) |
| ff, 1.71 V, 125 °C | 1.092 to 1.105 | 1.101 to 1.123 | 9.7 ps | 78.6 against 63.5 ps |
| ff, passives high | 1.139 to 1.158 | 1.106 to 1.123 | 9.7 ps | 60.8 against 45.8 ps |
| ss, passives low | 1.116 to 1.128 | 1.123 to 1.159 | 15.8 ps | 99.2 against 90.1 ps |

Cold and a low supply shrink the fine range against the tap (about 0.79 of a tap at ss cold against 0.88 at ss), so ss cold holds with only 1.0% to spare and steps by 24.1 ps at a tap boundary. The cause was not traced. A threshold that is a larger part of the supply is the likely one, because it shortens the part of the swing over which the units' channels are inverted.

