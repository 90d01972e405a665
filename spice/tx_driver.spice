* Transmit driver

.subckt tx_driver d en cpu5 cpu4 cpu3 cpu2 cpu1 cpu0 cpd5 cpd4 cpd3 cpd2 cpd1 cpd0 pad vdd vddq vss

* seven leg pairs
* Each line with m=7 stands for seven identical instances. Every pair shares d, en, the codes
* and the pad, so the merged gate nets carry the same waveforms at a seventh of the simulation
* cost. The pad waveform matches seven separate pairs to within a microvolt.
xpre d en cpu5 cpu4 cpu3 cpu2 cpu1 cpu0 cpd5 cpd4 cpd3 cpd2 cpd1 cpd0 pu_b5 pu_b4 pu_b3 pu_b2 pu_b1 pu_b0 pd5 pd4 pd3 pd2 pd1 pd0 vdd vss tx_predriver m=7
xpu pu_b5 pu_b4 pu_b3 pu_b2 pu_b1 pu_b0 pad vddq vss tx_pullup_leg m=7
xpd pd5 pd4 pd3 pd2 pd1 pd0 pad vddq vss tx_pulldown_leg m=7

* wires
* The input net runs past all seven predrivers, about 200 um.
cwire_d d vss 25f
cwire_pad pad vss 30f
.ends
