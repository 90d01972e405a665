# ZQ codes two below the model's with a 10 mV comparator

On the provisional tt set (comparator offset sigma 10 mV), the ZQ codes came out at 25/18/25
against 27/19/27 from the model's own search without offset. The bench applies twice sigma, 20 mV,
at the comparator input, while one pull-up code moves the comparator input by only about 7.5 mV
near 240 ohm, so about five codes lie inside the offset.

Cause: the SAR kept a bit only when both input orders called the leg too weak, so it stopped at
the low edge of those five codes. Swapping the inputs only shows where the offset matters; taking
one side of it leaves the whole offset in the code.

Fix: each code is found twice. The first pass keeps a bit only when both orders find the leg too
weak, the second clears it only when both find it strong enough, and the code is the middle of the
two results. The codes are now 27/21/27, equal to the model's search with the calibrated pull-up,
with the offset at either sign. ZQ takes 156 clocks a code instead of 78, and the full training 977
clocks on that set.
