* DQS receiver

.subckt dqs_receiver dqs_t dqs_c out vdd vss

* input pair
* 2 um devices keep the pair in saturation at the 1.27 V common mode with 0.5 V of tail headroom
xm1 mirror dqs_t tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 amp dqs_c tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* The gate sits at VDD, so the tail works as a resistor and needs no bias network. 1.6/0.3 keeps the delay near 170 ps at ss with the delay line as the load.
xm3 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 ad=0.464 as=0.464 pd=3.78 ps=3.78

* mirror load
xm4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 times the diode width speeds the mirrored edge of amp to match the direct one.
xm5 amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* restoring inverters
* The wide PMOS moves the first trip point up to the middle of the amp swing, which evens out the duty.
xm6 ampb amp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm7 ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* The 2/4 output stage drives the delay line's input; a 1/2 stage left the rise 14 ps behind the fall at ff.
xm8 out ampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 out ampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire to the delay line
cwire_out out vss 5f
.ends
