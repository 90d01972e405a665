* DQS dummy slicer-pair load

.subckt dqs_dummy_load clk clkb vdd vss

* clock pins of the rising-edge slicer and the deserializer
* NMOS 15 um and PMOS 13 um at 0.15 um copy the slicer's 14 um tail, its 11 um of precharge
* devices and the deserializer's clock inverter, 4.2 um2 of gate in all.
xm1 vss clk vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58

* clock pins of the falling-edge slicer and the deserializer
xm3 vss clkb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm4 vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
.ends
