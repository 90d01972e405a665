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

The largest part is the channel. The strobe leaves the transmit pads within 3 ps of DQ, and the lane's DQS pair crosses the receive pads 23 to 30 ps before the DQ bit starts there, while the model, which times the bit from its own strobe step response through the coupled pair, puts the DQ eye centre 16 ps before the middle of the bit. The SPICE ladder and the model split the coupling the same way, and the model takes the strobe's differential response, so the 41 to 46 ps lie elsewhere in how the model times the strobe's arrival against the DQ edges. The cause was not found. One candidate is the strobe step's single ramp, the mean of the driver's rise and fall ramps, where the lane's pads have edges of their own. The input switch delays the DQ at the slicer input by about 140 Ω times the slicers' input capacitance, which the model leaves out because it takes the slicer input to be the pad. Both put the lane's strobe earlier in the DQ bit than the model predicts, and the slower receiver below puts it 12 to 18 ps later, which leaves the 38 to 44 ps of the table above.

The receiver is slower in the lane than in its bench, by 12 to 18 ps, although the bench now drives it through the channel. The bench's receive pads have 48 Ω resistors where the lane has the ODT legs, and the receiver drives two tap inputs instead of the delay line, so the remaining difference is likely the load.
