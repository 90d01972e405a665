# Energy window past the end of the run

With one tail word after the 24 data words, the ss lane run (schematic, `signoff sim ... lane --corner ss`) finished its transient and then failed: the energy window starts at the first data edge at the transmit pad, 6.3 ns after the first word is launched at ss, and its 24 words ran 2.3 ns past the end of the trace. The run now keeps two tail words, which leave 1.7 ns at ss, and the same run's table, analysed again without the energy, gave 0 errors in 176 bits.
