* Driver pull-down leg

.subckt tx_pulldown_leg gate5 gate4 gate3 gate2 gate1 gate0 pad vddq vss

* binary fingers
* Unit W=0.65 sets the code near 20 at tt, 51 at ss and 12 at ff.
* Fingers are multiples of one unit device so the code steps stay binary.
xm5 mid gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=32
xm4 mid gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=16
xm3 mid gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=8
xm2 mid gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=4
xm1 mid gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=2
xm0 mid gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 m=1

* series poly
* Same 146 ohm poly as the pull-up leg, so both legs track over corners.
* Keep m=1 written out. ngspice passes a parent's m to a nested call only when it has its own.
xr1 mid pad sky130_fd_pr__res_generic_po w=6 l=18.35 m=1

cwire_mid mid vss 2f

* poly to substrate
* The kit's resistor carries no capacitance. About 15 fF for the 6 x 18.35 um strip, split between its ends.
cwire_poly_mid mid vss 7.5f
cwire_poly_pad pad vss 7.5f
.ends
