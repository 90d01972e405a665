* Vref DAC

.subckt rx_vref_dac code5 code4 code3 code2 code1 code0 vref vdd vddq vss

* bit drivers
* The leg switches stay under 1% of the 2R leg, so the ladder keeps its ratios.
xmpinv0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg0 leg0 codeb0 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg0 leg0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpinv1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg1 leg1 codeb1 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg1 leg1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpinv2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg2 leg2 codeb2 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg2 leg2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpinv3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg3 leg3 codeb3 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg3 leg3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpinv4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg4 leg4 codeb4 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg4 leg4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpinv5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmninv5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpleg5 leg5 codeb5 vddq vddq sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmnleg5 leg5 codeb5 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* R-2R ladder
* The 2R legs are 19 kohm of poly, which keeps the ladder under 100 uA.
xrterm node0 vss sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg0 leg0 node0 sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg1 leg1 node1 sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg2 leg2 node2 sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg3 leg3 node3 sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg4 leg4 node4 sky130_fd_pr__res_generic_po w=1 l=391.70
xrleg5 leg5 node5 sky130_fd_pr__res_generic_po w=1 l=391.70
xrseries0 node0 node1 sky130_fd_pr__res_generic_po w=1 l=195.85
xrseries1 node1 node2 sky130_fd_pr__res_generic_po w=1 l=195.85
xrseries2 node2 node3 sky130_fd_pr__res_generic_po w=1 l=195.85
xrseries3 node3 node4 sky130_fd_pr__res_generic_po w=1 l=195.85
xrseries4 node4 node5 sky130_fd_pr__res_generic_po w=1 l=195.85

* offset and scale
* The top and bottom resistors place code 0 at 60% of VDDQ, and the series resistor scales
* the ladder to 32.5% of VDDQ over the 63 steps.
xrscale node5 vref sky130_fd_pr__res_generic_po w=1 l=397.35
xrtop vddq vref sky130_fd_pr__res_generic_po w=1 l=326.42
xrbottom vref vss sky130_fd_pr__res_generic_po w=1 l=2804.22

* decoupling
* About 5 pF of gate holds the slicers' kickback under 5 mV. Fingers 1 um long keep the
* channel's own RC near 3 ps, so the whole gate still works at 1 GHz.
xmdecouple vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=32

* poly to substrate
* The kit's resistor carries no capacitance. About 0.14 fF a micron of the 1 um strips, half
* of each resistor at either end, gives about 1 pF over the ladder.
cwire_poly_node0 node0 vss 69f
cwire_poly_node1 node1 vss 55f
cwire_poly_node2 node2 vss 55f
cwire_poly_node3 node3 vss 55f
cwire_poly_node4 node4 vss 55f
cwire_poly_node5 node5 vss 69f
cwire_poly_leg0 leg0 vss 27f
cwire_poly_leg1 leg1 vss 27f
cwire_poly_leg2 leg2 vss 27f
cwire_poly_leg3 leg3 vss 27f
cwire_poly_leg4 leg4 vss 27f
cwire_poly_leg5 leg5 vss 27f
cwire_poly_vref vref vss 247f
.ends
