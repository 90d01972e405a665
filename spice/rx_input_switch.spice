* Receiver input switch

.subckt rx_input_switch pad vref cal in vdd vss

* cal inverter
xmpcal calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncal calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad pass gate
* The worst point is near 1.0 V, where both devices are weak, and 36 um plus 96 um keeps it under 150 ohm there.
xmnpass pad calb in vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
* The PMOS n-well is tied to the pad to avoid body effect, which would otherwise call for twice the width.
xmppass pad cal in pad sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58

* short to vref
* Sized as the pass gate so the slicer kick on in settles as it does in use, which keeps it out of the trim.
xmnshort vref cal in vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xmpshort vref calb in vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58
.ends
