# Transmitter: strobe high time 30 ps short

DQS_t and DQS_c were the true and complement outputs of one serializer. In a tt lane run (code 39, 192 bits, schematic) the strobe at the receive pads was high for 465 ps and low for 535 ps, so the falling slicer clock came about 35 ps early. The true pad alone was high for 507 ps, and the complement pad for 562 ps.

The cause is the serializer's output phase splitter. Under the load of a driver, both of its outputs switch about 30 ps later after a rising edge of the serial node than after a falling one, mostly because the first inverter of the true path has a 0.8 µm NMOS and falls slowly. A single-ended DQ pad hides this, because the driver lengthens a high bit by about as much. In the differential strobe the driver's own error is common to both pads and cancels, so the splitter's error is what remains.

DQS_c is now the true output of a second serializer that sends 0101, and the complement outputs of both strobe serializers drive disabled drivers, as the DQ serializer's does. Both pads then leave through the same path. The transmit edge bench builds the transmitter the same way and reports the strobe's high time less its low time (`tx_dqs_high_minus_low_ps`).

| Transmitter deck, schematic, 40 Ω to VDDQ at each pad | tt | ss | ff |
|---|---|---|---|
| one serializer, high less low at the pads (ps) | −59 | −80 | −48 |
| two serializers, high less low at the pads (ps) | +17 | +34 | +10 |

The serial node itself now differs between the two serializers: a one sent in the even slot of the last latch mux lasts longer than one sent in the odd slot (497 against 481 ps at tt, 503 against 472 ps at ss). DQS_t sends its ones in the even slot and DQS_c in the odd slot. The 1 GHz clock passes through the same kind of splitter, so its high time is the likely cause, but the clock's duty was not probed. In the lane runs with two serializers (schematic, codes found by the byte bench on the model) the strobe was high for 509, 519 and 505 ps at the transmit pads and 510, 520 and 505 ps at the receive pads, at tt, ss and ff. The model takes the remainder from `tx_dqs_high_minus_low_ps`. Balancing the splitter's rising and falling delays would probably remove both parts at the source, but it also moves the DQ pad's duty and the serializer's internal timing, so it needs its own lane runs at every corner.
