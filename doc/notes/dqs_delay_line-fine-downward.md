# DQS delay line: first edge after a downward tap step at ss

The fine flops are clocked when `bus` falls and must have switched the unit lines before the next rising edge reaches the fine stage. After a downward tap step that edge comes through a tap that is one tap earlier, so the fine flops have about 395 ps at ss instead of 500 ps. At ss the lines are still settling, and the first rising edge after the steps from code 48 to 47 and from 40 to 39 came 37 ps early. Wider slave gates and predrivers on bits 1 and 2 cut this to 27 ps; the falling edge and every later edge carry the new code. Training discards the edges that follow a code change, so only the shortest-pulse figure of the glitch walk sees this error. Clocking the fine flops from an earlier node would need a node common to all taps ahead of `bus`, which the multiplexer does not have.
