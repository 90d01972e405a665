* On-die termination

.subckt rx_odt en code5 code4 code3 code2 code1 code0 pad vdd vddq vss

* finger gates
xgate en code5 code4 code3 code2 code1 code0 gate5 gate4 gate3 gate2 gate1 gate0 vdd vss rx_odt_gate

* five legs in parallel
* One line with m=5 stands for the five legs, which share their gates and the pad, to keep the lane fast.
xlegs gate5 gate4 gate3 gate2 gate1 gate0 pad vddq vss tx_pullup_leg m=5
.ends
