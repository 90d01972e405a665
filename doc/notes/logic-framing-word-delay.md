# Framing check before the word delay has settled

With each pin's divider released on its own strobe edge (case R2), framing failed at random. On the tt set the case failed for 7 of 20 seeds of the bench, and with the committed seed it failed on the ff_1v71, ss, tt_125c and tt_1v89 sets, either in the full training or in the wake-up (model, byte bench).

The trace of a failing run showed one pin giving a stale word (0xc000) at the first clock of the check while the other seven gave the framing word, and the right word four clocks later. The framing write reaches the rotation and word-delay registers a clock after the sequencer issues it, and a pin delayed by two words shows data taken with its new rotation only five clocks after the write. The check of the aligned words started at the fourth clock, so any pin with a word delay of two failed it. Such a delay occurs only when the pins' markers spread over three clocks, which needs the dividers on different edges.

The check now starts a clock later (`FramingVerify` is `FramingObserve + 13`), and framing takes 31 clocks. R2 passes for all 20 seeds on the tt set and on every committed set.
