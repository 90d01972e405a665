# Driver simulation time

With seven separate predriver and leg pairs in tx_driver, a bench of the serializer and two drivers took 290 s for 17 ns of transient at 5 ps steps, because the predrivers held about 1000 of its 1400 transistors. The parent now holds one line with m=7 for each of the three leaf cells. Every pair has the same inputs and the same pad, so the pad waveform matches seven separate pairs to within a microvolt, and the same bench at 10 ps steps runs in 33 s with the latency changed by less than 1 ps.
