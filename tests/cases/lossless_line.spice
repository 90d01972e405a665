* Lossless matched line

* Three 50 ohm segments of 0.5 ns each, uncoupled and without loss
.param controller_package_length = 0.1
.param controller_package_inductance = 250n
.param controller_package_capacitance = 100p
.param controller_package_rdc = 0
.param controller_package_rs = 0
.param controller_package_tand = 0
.param controller_package_coupling_dq = 0
.param controller_package_coupling_dqs = 0
.param controller_package_sections = 1

.param board_length = 0.1
.param board_inductance = 250n
.param board_capacitance = 100p
.param board_rdc = 0
.param board_rs = 0
.param board_tand = 0
.param board_coupling_dq = 0
.param board_coupling_dqs = 0
.param board_sections = 1

.param dram_package_length = 0.1
.param dram_package_inductance = 250n
.param dram_package_capacitance = 100p
.param dram_package_rdc = 0
.param dram_package_rs = 0
.param dram_package_tand = 0
.param dram_package_coupling_dq = 0
.param dram_package_coupling_dqs = 0
.param dram_package_sections = 1

* one section line in each segment
.subckt controller_package in1 in2 out1 out2 vss params: coupling=0
x1 in1 in2 out1 out2 vss controller_package_section coupling={coupling}
.ends

.subckt board in1 in2 out1 out2 vss params: coupling=0
x1 in1 in2 out1 out2 vss board_section coupling={coupling}
.ends

.subckt dram_package in1 in2 out1 out2 vss params: coupling=0
x1 in1 in2 out1 out2 vss dram_package_section coupling={coupling}
.ends
