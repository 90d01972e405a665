# Wake-up cleared STATUS.valid

The first successful wake-up on the model's test set ended with done set and valid clear, so the
bench counted it as a training in error and reported the sum of its time-outs (6138 clocks).

Cause: the framing state wrote valid from the full-training flag at the end of every training, so
a wake-up wrote it to zero.

Fix: valid is only set at the end of a full training and only cleared by reset, by a start or by an
error. A wake-up now leaves it set and takes 162 clocks on that set.
