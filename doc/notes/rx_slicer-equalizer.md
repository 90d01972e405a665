# Slicer equalizer

With the switched trim capacitors the slicer tended to toggle, with a threshold band of ±4.8 mV at code 32 and 14 mV wide at code 63 (tt). xp and xn are not fully precharged within half a clock, and the side that decided last started the next evaluation at a different level. Widening the xp to xn equalizer from 0.42 um to 4 um narrowed the band to under 1 mV, and the tail was widened from 12 um to 14 um to win back the decision time at ss.
