# Vref scan skipped after the strobe scan

In the first byte-bench runs on the model's test set, the trained Vref code always equalled the
trained strobe code (49 and 49, 55 and 55 in the sweep of the intrinsic strobe delay), and
framing failed at two of the eight strobe phases with scattered single-bit errors.

Cause: the sequencer's run-found flag of the strobe scan was still set when the Vref scan began.
In its first clock the Vref scan took the strobe run as its own, wrote its midpoint as the Vref
code and went on to re-phasing. The wake-up scan had the same fault and reused the run of the full
training, which went unnoticed because that run was close to the right one.

Fix: the flag is cleared on every change of state, and a scan acts on a run only after its first
clock. With the fix every phase of the sweep trains and runs PRBS7 without an error, and the Vref
code lies within one code of the model's Vref centre.
