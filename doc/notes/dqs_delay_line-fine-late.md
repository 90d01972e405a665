# DQS delay line: fine code applied a cycle late on rising edges

Two faults made the first rising edge after a fine-code change carry the old fine delay at tt (the code 0 to 7 step measured 19 ps on that edge against 112 ps in steady state).

The fine flops were first clocked from a buffer behind `out`, so the loads switched while the next rising edge was already in the fine stage. They are now clocked when `bus` falls, just after the falling edge has left the fine stage.

The unit channel lines then carried a 4 um long decoupling gate each, which the line drivers charged over about 1 ns. The decoupling gates were removed, and each line driver is sized in proportion to the units it serves, so every unit sees the same source.
