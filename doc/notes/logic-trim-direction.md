# Trim search turned the wrong way

After the model took the slicer offset and the trim as input-referred thresholds (the slicer gives
1 when its input less Vref is above offset plus trim), every full training on the model's test set
ended in error in the trim state, with the trim codes at 0.

Cause: the trim SAR dropped the bit on trial when a slicer read high, which is right only if a
higher code lowers the threshold. The test set's trim table rises with the code, so each step
moved the code the wrong way until it reached 0, which the sequencer rejects as a range end.

Fix: a slicer that reads high keeps the bit on trial, because a higher code raises its threshold.
The direction is the sequencer parameter `TrimRaisesThreshold`, so a slicer whose table falls
with the code needs that parameter cleared, not a change of the search. Every trim code is again
within one code of the model's best.
