# Wake-up run of one sample

On the tt_1v89 set the R3 case (pins skewed by up to 180 ps) misses: the full training centres on code 28 (run 25 to 32), and the wake-up on code 4 (run 4 to 5). The wake-up's scan found code 0 failing, code 4 passing with no error and code 8 failing, and the wake-up accepts a run of a single sample, because it bounds a run's width only from above. Code 4 lies where errors are rare but not absent, so it passed by chance. The same miss appears with the sequencer before the downward-move and framing changes, so it does not come from them (byte bench, model, committed tt_1v89 set).

A lower bound on the wake-up's run width, taken from the width that the full training kept, would reject such a sample, but it could also reject a genuine narrow run whose edge sample fails by chance. The case stays in as a listed miss on that set until the bound is chosen and tried on every set.
