# Wake-up stepped over the gap between eyes

A sweep of the intrinsic strobe delay over 40 phases of one UI, with no skew between pins, on a
copy of the model's test set with its delay line scaled to the fast corner's step (8.4 ps a
code), failed one phase: the wake-up
found no whole passing run and ran into its time-out.

Cause: at the trained Vref the eye is so open that the failing gap between two eyes is only
three codes (25 ps) wide, less than the four codes between the wake-up's samples (fine codes 0
and 4 of every tap). The samples saw one run from code 0 to 60, open at code 0, and a second run
open at the end of the range. The full training scans every code and never missed the gap. The
same sweep also showed that a wake-up scan without a whole run never ended: it waited for the
code of sample 31 where the results carry the sample's code, 124.

Fix: the wake-up scan and its bisection run at a Vref with margin, halfway from the trained Vref to
the last passing Vref code of the full training, where the gap is about twelve codes wide on the
provisional tt set and on copies of it scaled to the slow and fast corners' delay-line steps. The trained Vref is written back before re-phasing, and also
when a wake-up fails after its start. The scan now ends on the last sample's code. All 40 phases
then pass on the tt, ss-like and ff-like sets, and the byte bench's R1 case sweeps its eight phases
with no skew between pins.
