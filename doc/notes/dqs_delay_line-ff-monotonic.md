# Delay line step across the first tap at ff

The blocks bench at ff measured a step of -0.84 ps from code 7 to code 8, so the line is not monotonic at the fast corner, while the smallest step is 9.4 ps at ss. The seven fine steps add 0.137 of a tap at ff against 0.117 at ss, so the fine range nearly fills a tap at ff and every coarse boundary there steps by only 0.7 to 2.4 ps. Shrinking the fine unit would push the ss boundary step from 18.9 ps towards the 25 ps limit, so the fix has to make the fine load track the tap over corners. This is the first recorded attempt on the row, and the row stands in the pending list.
