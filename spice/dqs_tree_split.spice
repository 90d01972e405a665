* DQS true and complement split

.subckt dqs_tree_split in clk clkb vdd vss

* true path
* A narrow NMOS slows the falling true node to the pace of the complement node behind the pass gate.
xm1 true in vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xm2 true in vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78

* complement path
* The pass gate stands in for the inverter of the true path, so both inner nodes switch together. Its 1.4 um PMOS carries the rising edge.
xm3 in vdd comp vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm4 in vss comp vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* cross-coupled pair
* Minimum inverters pull the two inner nodes into antiphase, so clk and clkb cross at mid-rail.
xm5 comp true vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 comp true vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm7 true comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 true comp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers
* Each drives one slicer pair and its deserializer (about 35 fF) plus 10 um of wire. The PMOS widths (13.2 and 18 um) align the clk and clkb crossings.
xm9 clk true vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm10 clk true vdd vdd sky130_fd_pr__pfet_01v8 w=13.2 l=0.15 ad=3.828 as=3.828 pd=26.98 ps=26.98
xm11 clkb comp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm12 clkb comp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58

* wires to the slicers
cwire_clk clk vss 2f
cwire_clkb clkb vss 2f
.ends
