# Model: where the strobe samples

The lane prints pin 0's slicer clock edges against the middle of the DQ eye at the slicer input, and the model predicts the same figure from the block parameters. The two must agree within 25 ps at every corner.

## Strobe duty

In the first runs the falling slicer clock came about 50 ps earlier than the rising one in the lane, while the model placed both edges alike. The strobe at the receive pads was high for 465 ps and low for 535 ps at tt, because DQS_c left the serializer's complement output (see the transmitter note on the strobe's duty). DQS_c now has a serializer of its own. The model takes the remaining duty error from the transmit edge bench (`tx_dqs_high_minus_low_ps`) and the receiver's delay from a falling pad crossing (`dqs_receiver_fall_ps`), and the receiver bench now drives the receiver through the channel, so its edges and swing are those of the lane.

| Schematic lane, 184 bits compared, sampling offset (ps) | tt | ss | ff |
|---|---|---|---|
| before, rising and falling clock (tt only, code 39) | −29.7 and −86.0 | not run | not run |
| after, rising and falling clock | −46.1 and −42.0 (code 42) | −54.0 and −40.3 (code 14) | −29.5 and −46.4 (code 74) |
| after, mean | −44.1 | −47.2 | −38.0 |
| model, mean | −0.3 | −7.6 | 0.3 |
| model less lane | 43.8 | 39.6 | 38.3 |
| Td, lane and model | 1245.8 and 1233.8 | 1245.6 and 1221.5 | 1256.3 and 1244.1 |

The duty error is gone from the lane, and every run counted 0 bit errors, but the row is still missed by 13 to 19 ps.

## What the model still misses

These figures come from the same lane runs (schematic, every strobe node probed), with the DQ and strobe crossings averaged over 23 words.

| Effect | tt | ss | ff |
|---|---|---|---|
| DQ eye centre at the receive pad after the DQS crossing, lane (ps) | 275 | 280 | 273 |
| the same, model (ps) | 234 | 234 | 234 |
| DQ delay of the input switch, pad to slicer input, lane (ps) | 16.7 | 19.9 | 12.9 |
| receiver, rising, lane less block bench (ps) | 11.7 | 17.6 | 12.5 |
| delay line and tree, rising, lane less block bench (ps) | 0.3 | 6.5 | −0.4 |

The largest part is the channel. The strobe leaves the transmit pads within 3 ps of DQ, and the lane's DQS pair crosses the receive pads 23 to 30 ps before the DQ bit starts there, while the model, which times the bit from its own strobe step response through the coupled pair, puts the DQ eye centre 16 ps before the middle of the bit. The SPICE ladder and the model split the coupling the same way, and the model takes the strobe's differential response, so the 41 to 46 ps lie elsewhere in how the model times the strobe's arrival against the DQ edges. The cause was not found in that attempt. One candidate is the strobe step's single ramp, the mean of the driver's rise and fall ramps, where the lane's pads have edges of their own. The input switch delays the DQ at the slicer input by about 140 Ω times the slicers' input capacitance, which the model leaves out because it takes the slicer input to be the pad. Both put the lane's strobe earlier in the DQ bit than the model predicts, and the slower receiver below puts it 12 to 18 ps later, which leaves the 38 to 44 ps of the table above.

The receiver is slower in the lane than in its bench, by 12 to 18 ps, although the bench now drives it through the channel. The bench's receive pads have 48 Ω resistors where the lane has the ODT legs, and the receiver drives two tap inputs instead of the delay line, so the remaining difference is likely the load.

## Running strobe and the switch load

The gap has two causes in the model, and both are fixed.

The model timed each bit from a lone strobe step, the time at which one differential edge reaches half its final value at the receive pads. The strobe toggles every UI, and through the lossy channel no edge has settled when the next one arrives, so the running strobe crosses about 21 ps earlier than a lone step would. The model now takes the bit start from the crossing of the strobe's own steady 1010 pattern, the alternating sum of its step responses.

The input switch and both slicers load the DQ receive pad with about 630 fF at tt, three times the pad and ESD. The strobe pads carry only the receiver's gate, so DQ arrives at its pad later than the strobe arrives at its own, and the switch delays it further into the slicer input. The receiver bench now fits this load at 1 GHz with the pad at the lane's Vref (`input_switch_load` in the receiver measurements), and the model puts the network on the DQ pad and takes its eye, error rates and margin at the slicer input.

| Switch load at 1 GHz, pad at 0.708 VDD | tt | ss | ff |
|---|---|---|---|
| `input_switch_pad_ff` | 77.9 | 156.5 | 47.1 |
| `input_switch_vref_ohm` | 32.2 | 40.3 | 25.4 |
| `slicer_input_ff` | 549.4 | 514.5 | 539.8 |

The DQ eye centre after the strobe's crossing was taken from the clean-clone CI lane runs (schematic, every strobe crossing from 30 to 122 ns folded on the UI, at the lane's Vref), from `benches/strobe_reference.py` on the channel ladder with ideal sources behind the driver's mean resistance, and from the model. The ladder and the model use the CI run's parameter files with the three lines above added, and the CI run's codes.

| DQ eye centre after the strobe crossing (ps) | tt | ss | ff |
|---|---|---|---|
| lane, receive pad | 270.4 | 269.4 | 270.2 |
| lane, slicer input | 287.2 | 289.4 | 283.1 |
| ladder without the switch load, either node | 255.2 | 255.7 | 254.8 |
| ladder with the switch load, receive pad | 269.0 | 270.5 | 267.9 |
| ladder with the switch load, slicer input | 287.0 | 291.7 | 281.8 |
| model before, either node | 234 | 234 | 234 |
| model now, receive pad | 273.3 | 273.5 | 271.9 |
| model now, slicer input | 291.7 | 295.1 | 286.1 |

The ladder with the switch load matches the lane within 2.3 ps, so the transistor drivers, pads and termination add little beyond the load. The 21 ps between the old model and the ladder without the load is the strobe reference. The load adds 13 to 15 ps at the pad and 14 to 21 ps more at the slicer input. The model now sits 3 to 5 ps after the ladder.

| Sampling offset (ps), CI run's parameters and codes | tt | ss | ff |
|---|---|---|---|
| lane, schematic | −44.1 | −47.2 | −38.0 |
| model before | −0.3 | −7.6 | 0.3 |
| model now | −57.8 | −68.9 | −52.1 |
| model less lane | −13.7 | −21.7 | −14.1 |
| Td, lane less model | 12.0 | 24.1 | 12.2 |

Every corner is now inside the 25 ps of the row, but ss by only 3 ps. What is left follows Td. The lane's receiver is slower than its block bench by 12 to 18 ps, because the bench's pads have 48 Ω resistors where the lane has the ODT legs (118 fF of pad capacitance at code 27 and tt in a small-signal run), and the receiver drives two tap inputs instead of the delay line. That is a figure of the strobe path's parameters, not of the model. Copies of the receiver's bench deck at tt (schematic) give a rising and falling delay of 117.0 and 112.7 ps as they stand, 121.6 and 115.7 ps with the ODT legs at code 27 in place of the 48 Ω resistors, and 132.9 and 124.5 ps with the delay line at code 42 as the receiver's load as well. With the last pair in the parameter file, the model's Td would rise by about 16 ps at tt, and the model less lane would move from −13.7 to about +2 ps. The model's pad eye width moves from 0.919, 0.918 and 0.927 UI to 0.901, 0.900 and 0.911 UI, against the lane's 0.872, 0.799 and 0.928.

These model figures use the codes of the CI run. The byte bench trained on the corrected model, with the same parameter files, picks strobe codes 47, 18 and 80 instead of 42, 14 and 74 at tt, ss and ff, and Vref code 26 at every corner, in 1028, 924 and 1138 clocks of full training and 177, 145 and 216 of wake-up, none in error. The model's sampling offset at those codes is −5.8, −14.9 and −4.3 ps. The lane was not run again with them, so the row is not yet confirmed on transistors.

## The receiver's load, and the lane on the corrected model

The receiver bench now terminates the pads with the ODT legs at the code nearest 48 Ω and loads the receiver with the delay line and the tree root, as the lane does. The receiver's rising delay at tt moved from 117.0 to 129.0 ps. The committed parameter sets were written again, and the lane then ran on the codes that the logic found on the corrected model, in the clean-clone `.ci/run` of commit 1c22404 (schematic, 136 bits a corner, 0 errors).

| That run | tt | ss | ff |
|---|---|---|---|
| strobe code from the logic | 47 | 16 | 78 |
| sampling offset, lane (ps) | +11.7 | −26.0 | +0.3 |
| sampling offset, model (ps) | +4.7 | −29.7 | −9.1 |
| model less lane (ps) | −7.0 | −3.7 | −9.4 |
| Td, lane and model (ps) | 1303.7 and 1301.8 | 1264.2 and 1258.2 | 1295.5 and 1291.5 |

The row holds at every corner. The load also raised the receiver's rise less fall to 14.2 ps at ff, which put the strobe duty stack over its row there, and the receiver's output stage was enlarged for it (see the receiver's duty note).
