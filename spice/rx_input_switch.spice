* Receiver input switch

.subckt rx_input_switch pad vref cal in vdd vss

* cal inverter
xmpcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncal calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad pass gate
* The worst point is near 1.0 V, where both devices are weak, and 72 um plus 160 um keeps it under 150 ohm there.
xmnpass pad calb in vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
* The n-well sits on vdd, because a well on the pad would forward-bias when cal is set with the
* pad low. Body effect then costs the PMOS about 0.2 V of overdrive near 1 V, hence the width.
xmppass pad cal in vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.40 as=46.40 pd=320.58 ps=320.58

* short to vref
* Sized as the pass gate so the slicer kick on in settles as it does in use, which keeps it out of the trim.
xmnshort vref cal in vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmpshort vref calb in vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.40 as=46.40 pd=320.58 ps=320.58
.ends
