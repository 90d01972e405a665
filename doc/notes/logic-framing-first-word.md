# First framing word missed after PRBS

With a different rotation on every pin (1 to 15 bits), framing failed: one pin found no framing
word in its window of four clocks while the others did.

Cause: the framing word is found as a zero, eight ones and eight zeros. The first framing word
followed PRBS7 data, so a pin whose last PRBS bit was a one missed it, and its next framing word
came after the observation window.

Fix: the framing sequence starts with three zero words, so the first framing word always follows a
zero, and the window opens one period later (the read latency plus eight clocks). Both rotation
cases now deliver every word of every pin after full training and after wake-up.
