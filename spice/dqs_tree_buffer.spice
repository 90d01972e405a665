* DQS tree buffer

.subckt dqs_tree_buffer in out vdd vss

* input stage
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage
* Sized to drive 300 um of wire and the eight pair splits (about 190 fF) with sharp edges, because the splits turn a slow edge into duty error. A PMOS of 2.9 times the NMOS evens the rising and falling delay.
xm3 out mid vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 ad=9.976 as=9.976 pd=69.38 ps=69.38
.ends
