* Driver pull-up leg

.subckt tx_pullup_leg gate5 gate4 gate3 gate2 gate1 gate0 pad vddq vss

* binary fingers
* Unit W=1.75 sets the 240 ohm code near 27 at tt, 51 at ss and 20 at ff.
* Fingers are multiples of one unit device so the code steps stay binary.
xm5 mid gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=32
xm4 mid gate4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=16
xm3 mid gate3 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=8
xm2 mid gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=4
xm1 mid gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=2
xm0 mid gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.51 as=0.51 pd=4.08 ps=4.08 m=1

* series poly
* 6 x 18.35 um is 146 ohm at tt, 61% of the leg. The poly rises by 30% at ss, so more of it would push the ss code past 57.
* Keep m=1 written out. ngspice passes a parent's m to a nested call only when it has its own.
xr1 mid pad sky130_fd_pr__res_generic_po w=6 l=18.35 m=1

cwire_mid mid vss 4f

* poly to substrate
* The kit's resistor carries no capacitance. About 15 fF for the 6 x 18.35 um strip, split between its ends.
cwire_poly_mid mid vss 7.5f
cwire_poly_pad pad vss 7.5f
.ends
