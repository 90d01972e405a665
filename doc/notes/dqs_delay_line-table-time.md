# Delay line table: CPU time over its share

The full table loads each of the 128 codes through `load` and times one rising and one falling output edge with it, in four decks of 32 codes. A code needs 2.5 ns of strobe: the synchronizer takes `load` on its second sampling edge, and the pins must hold until then. The decks simulate about 360 ns of a 740-transistor line with a 10 ps step, and measured 479 CPU-seconds at tt, 658 at ss and 605 at ff, against a target of about 300. The reduced description (three decks of 8 codes) measured 123, 180 and 220 CPU-seconds.

On the previous line a 20 ps step took half the time but moved every delay by about 7 ps at tt, and a shorter slot would let the next code reach the pins before the register has taken the current one. The table therefore stays over its share, and the blocks bench needs about 29 CPU-minutes for the three tables alone.
