# ZQ offset read before the decision resolved

The mismatch deck first read the comparator output 0.95 ns after the clock edge and found a mean offset of 1.7 mV, and 1.19 mV with no mismatch at all. Near the threshold the latch takes longer than that to reach the output, so the output still showed its power-up state and the bisection settled where the decision time equals the read time. The deck now reads the sign of the latch outputs (outp less outm) at the same instant, which is already the decision, and the nominal offset reads 0.06 mV, within the 0.125 mV resolution.
