* NEWEL channel

* Line constants are per metre, and rs is the skin resistance at 1 Hz, which grows as sqrt(f).

* controller package
* Build-up substrate trace, 25 um by 15 um of copper, 45 ohm and 6.3 ps/mm
.param controller_package_length = 15m
.param controller_package_inductance = 285n
.param controller_package_capacitance = 140p
* copper section and perimeter of the trace
.param controller_package_rdc = 46
.param controller_package_rs = 4m
* build-up film
.param controller_package_tand = 0.01
* package traces run closer together than board traces
.param controller_package_coupling_dq = 0.08
.param controller_package_coupling_dqs = 0.12
* two 12 ps cells a section
.param controller_package_sections = 4

* board trace
* Stripline in FR-4, 3 mil wide in half-ounce copper, 40 ohm and 6.7 ps/mm
.param board_length = 150m
.param board_inductance = 267n
.param board_capacitance = 167p
.param board_rdc = 13
* Rough foil on a narrow trace. The value sets 4.0 dB at 1 GHz between 50 ohm ports with 200 fF at each end.
.param board_rs = 5.74m
* plain FR-4
.param board_tand = 0.02
* DQ at three trace widths from its neighbour, DQS as an edge-coupled pair
.param board_coupling_dq = 0.05
.param board_coupling_dqs = 0.12
* two 21 ps cells a section, so the ladder cuts off near 15 GHz
.param board_sections = 24

* DRAM package
* Shorter trace of the controller package kind, 50 ohm
.param dram_package_length = 8m
.param dram_package_inductance = 316n
.param dram_package_capacitance = 126p
.param dram_package_rdc = 46
.param dram_package_rs = 4m
.param dram_package_tand = 0.01
.param dram_package_coupling_dq = 0.08
.param dram_package_coupling_dqs = 0.12
* two 13 ps cells a section
.param dram_package_sections = 2

.param two_pi = 6.283185307

* skin-effect fit
* Weights in sqrt(Hz) from a least-squares fit of sqrt(f)*(1+j) over 10 MHz to 10 GHz.
* The top corner sits above the band to hold the real part up to 10 GHz.
.param skin_weight1 = 3211
.param skin_weight2 = 5321
.param skin_weight3 = 18280
.param skin_weight4 = 46940
.param skin_weight5 = 254600
.param skin_corner1 = 4e6
.param skin_corner2 = 35.6e6
.param skin_corner3 = 316e6
.param skin_corner4 = 2.81e9
.param skin_corner5 = 25e9

* dielectric-loss fit
* Weights from a least-squares fit of a flat loss tangent over 10 MHz to 10 GHz.
.param dielectric_weight1 = 1.731
.param dielectric_weight2 = 1.44
.param dielectric_weight3 = 1.434
.param dielectric_weight4 = 1.748
.param dielectric_corner1 = 15e6
.param dielectric_corner2 = 150e6
.param dielectric_corner3 = 1.5e9
.param dielectric_corner4 = 15e9
* Capacitance that the branches add at 1 GHz, per unit of tan(delta)
.param dielectric_excess = {dielectric_weight1/(1 + (1e9/dielectric_corner1)*(1e9/dielectric_corner1))
+ + dielectric_weight2/(1 + (1e9/dielectric_corner2)*(1e9/dielectric_corner2))
+ + dielectric_weight3/(1 + (1e9/dielectric_corner3)*(1e9/dielectric_corner3))
+ + dielectric_weight4/(1 + (1e9/dielectric_corner4)*(1e9/dielectric_corner4))}

.subckt conductor a b params: rdc=1 rs=1
r0 a n0 {rdc}
r1 n0 n1 {rs*skin_weight1}
l1 n0 n1 {rs*skin_weight1/(two_pi*skin_corner1)}
r2 n1 n2 {rs*skin_weight2}
l2 n1 n2 {rs*skin_weight2/(two_pi*skin_corner2)}
r3 n2 n3 {rs*skin_weight3}
l3 n2 n3 {rs*skin_weight3/(two_pi*skin_corner3)}
r4 n3 n4 {rs*skin_weight4}
l4 n3 n4 {rs*skin_weight4/(two_pi*skin_corner4)}
r5 n4 b {rs*skin_weight5}
l5 n4 b {rs*skin_weight5/(two_pi*skin_corner5)}
.ends

.subckt lossy_capacitor a b params: capacitance=1p tand=0.01
* Trim the plain capacitor so the total is right at 1 GHz, because the branches add capacitance below their corners.
c0 a b {capacitance*(1 - tand*dielectric_excess)}
r1 a n1 {1/(two_pi*dielectric_corner1*capacitance*tand*dielectric_weight1)}
c1 n1 b {capacitance*tand*dielectric_weight1}
r2 a n2 {1/(two_pi*dielectric_corner2*capacitance*tand*dielectric_weight2)}
c2 n2 b {capacitance*tand*dielectric_weight2}
r3 a n3 {1/(two_pi*dielectric_corner3*capacitance*tand*dielectric_weight3)}
c3 n3 b {capacitance*tand*dielectric_weight3}
r4 a n4 {1/(two_pi*dielectric_corner4*capacitance*tand*dielectric_weight4)}
c4 n4 b {capacitance*tand*dielectric_weight4}
.ends

.subckt pair_section in1 in2 out1 out2 vss params: rdc=1 rs=1 inductance=1n capacitance=1p tand=0.01 coupling=0.1

* series loss
xr1 in1 a1 conductor rdc={rdc} rs={rs}
xr2 in2 a2 conductor rdc={rdc} rs={rs}

* first cell
l1 a1 m1 {inductance/2}
l2 a2 m2 {inductance/2}
k1 l1 l2 {coupling}
* Split the capacitance into ground and mutual parts with the same coupling as the inductance, as in a homogeneous dielectric.
c1 m1 vss {capacitance*(1 - coupling)/2}
c2 m2 vss {capacitance*(1 - coupling)/2}
cm m1 m2 {capacitance*coupling/2}

* second cell with the shunt loss
l3 m1 out1 {inductance/2}
l4 m2 out2 {inductance/2}
k2 l3 l4 {coupling}
* The loss of both cells sits on the second, so tan(delta) is doubled on half the capacitance.
xc1 out1 vss lossy_capacitor capacitance={capacitance*(1 - coupling)/2} tand={2*tand}
xc2 out2 vss lossy_capacitor capacitance={capacitance*(1 - coupling)/2} tand={2*tand}
xcm out1 out2 lossy_capacitor capacitance={capacitance*coupling/2} tand={2*tand}
.ends

* segments
* Keep the section lines of each segment equal in number to its count, which sets their values.
.subckt controller_package_section in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 out1 out2 vss pair_section rdc={controller_package_rdc*controller_package_length/controller_package_sections}
+ rs={controller_package_rs*controller_package_length/controller_package_sections}
+ inductance={controller_package_inductance*controller_package_length/controller_package_sections}
+ capacitance={controller_package_capacitance*controller_package_length/controller_package_sections}
+ tand={controller_package_tand} coupling={coupling}
.ends

.subckt controller_package in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 a1 b1 vss controller_package_section coupling={coupling}
x2 a1 b1 a2 b2 vss controller_package_section coupling={coupling}
x3 a2 b2 a3 b3 vss controller_package_section coupling={coupling}
x4 a3 b3 out1 out2 vss controller_package_section coupling={coupling}
.ends

.subckt board_section in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 out1 out2 vss pair_section rdc={board_rdc*board_length/board_sections}
+ rs={board_rs*board_length/board_sections}
+ inductance={board_inductance*board_length/board_sections}
+ capacitance={board_capacitance*board_length/board_sections}
+ tand={board_tand} coupling={coupling}
.ends

.subckt board in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 a1 b1 vss board_section coupling={coupling}
x2 a1 b1 a2 b2 vss board_section coupling={coupling}
x3 a2 b2 a3 b3 vss board_section coupling={coupling}
x4 a3 b3 a4 b4 vss board_section coupling={coupling}
x5 a4 b4 a5 b5 vss board_section coupling={coupling}
x6 a5 b5 a6 b6 vss board_section coupling={coupling}
x7 a6 b6 a7 b7 vss board_section coupling={coupling}
x8 a7 b7 a8 b8 vss board_section coupling={coupling}
x9 a8 b8 a9 b9 vss board_section coupling={coupling}
x10 a9 b9 a10 b10 vss board_section coupling={coupling}
x11 a10 b10 a11 b11 vss board_section coupling={coupling}
x12 a11 b11 a12 b12 vss board_section coupling={coupling}
x13 a12 b12 a13 b13 vss board_section coupling={coupling}
x14 a13 b13 a14 b14 vss board_section coupling={coupling}
x15 a14 b14 a15 b15 vss board_section coupling={coupling}
x16 a15 b15 a16 b16 vss board_section coupling={coupling}
x17 a16 b16 a17 b17 vss board_section coupling={coupling}
x18 a17 b17 a18 b18 vss board_section coupling={coupling}
x19 a18 b18 a19 b19 vss board_section coupling={coupling}
x20 a19 b19 a20 b20 vss board_section coupling={coupling}
x21 a20 b20 a21 b21 vss board_section coupling={coupling}
x22 a21 b21 a22 b22 vss board_section coupling={coupling}
x23 a22 b22 a23 b23 vss board_section coupling={coupling}
x24 a23 b23 out1 out2 vss board_section coupling={coupling}
.ends

.subckt dram_package_section in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 out1 out2 vss pair_section rdc={dram_package_rdc*dram_package_length/dram_package_sections}
+ rs={dram_package_rs*dram_package_length/dram_package_sections}
+ inductance={dram_package_inductance*dram_package_length/dram_package_sections}
+ capacitance={dram_package_capacitance*dram_package_length/dram_package_sections}
+ tand={dram_package_tand} coupling={coupling}
.ends

.subckt dram_package in1 in2 out1 out2 vss params: coupling=0.1
x1 in1 in2 a1 b1 vss dram_package_section coupling={coupling}
x2 a1 b1 out1 out2 vss dram_package_section coupling={coupling}
.ends

.subckt channel in_dq in_aggr in_dqs_t in_dqs_c out_dq out_aggr out_dqs_t out_dqs_c vss

* DQ beside its aggressor
xdq1 in_dq in_aggr dq1 aggr1 vss controller_package coupling={controller_package_coupling_dq}
xdq2 dq1 aggr1 dq2 aggr2 vss board coupling={board_coupling_dq}
xdq3 dq2 aggr2 out_dq out_aggr vss dram_package coupling={dram_package_coupling_dq}

* strobe pair
xdqs1 in_dqs_t in_dqs_c dqs_t1 dqs_c1 vss controller_package coupling={controller_package_coupling_dqs}
xdqs2 dqs_t1 dqs_c1 dqs_t2 dqs_c2 vss board coupling={board_coupling_dqs}
xdqs3 dqs_t2 dqs_c2 out_dqs_t out_dqs_c vss dram_package coupling={dram_package_coupling_dqs}
.ends
