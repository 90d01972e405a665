* DQS tree buffer

.subckt dqs_tree_buffer in out vdd vss

* input stage
xm1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* Sized to drive 75 um of wire and four pair splits (about 90 fF) with sharp edges, because the splits turn a slow edge into duty error. A PMOS of 2.9 times the NMOS evens the rising and falling delay.
xm3 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=17.2 l=0.15 ad=4.988 as=4.988 pd=34.98 ps=34.98
.ends
