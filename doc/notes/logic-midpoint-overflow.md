# Strobe centre overflowed past code 127

With the model's eye moved 8 codes earlier, the first eye starts at code 0, so centring takes the
next whole run, codes 45 to 85. The sequencer then set code 1 and framing failed.

Cause: the midpoint was taken as `(first + last) >> 1` in 7 bits, and 45 + 85 wraps to 2.

Fix: every midpoint (strobe centre, bisection point, Vref centre) is summed in 8 bits. The case now
centres on code 65, the model's centre.
