* Transmit serializer 8:1

.subckt tx_serializer d7 d6 d5 d4 d3 d2 d1 d0 clk250 clk500 clk1g q qb vdd vss

* clock buffers and complements
xsplit250 clk250 c250 c250b vdd vss tx_phase_split
xsplit500 clk500 c500 c500b vdd vss tx_phase_split
xsplit1g clk1g c1g c1gb vdd vss tx_phase_split

* 250 MHz stage
* Pairs are four bits apart because each mux sends d0 in the low half of its clock and d1 in the high half.
xmux0 d0 d4 c250 c250b p04 vdd vss tx_latch_mux
xmux1 d2 d6 c250 c250b p26 vdd vss tx_latch_mux
xmux2 d1 d5 c250 c250b p15 vdd vss tx_latch_mux
xmux3 d3 d7 c250 c250b p37 vdd vss tx_latch_mux

* 500 MHz stage
xmux4 p04 p26 c500 c500b even vdd vss tx_latch_mux
xmux5 p15 p37 c500 c500b odd vdd vss tx_latch_mux

* 1 GHz stage
xmux6 even odd c1g c1gb serial vdd vss tx_latch_mux

* true and complement outputs
xsplitq serial q qb vdd vss tx_phase_split

* wires
cwire_c250 c250 vss 20f
cwire_c250b c250b vss 20f
cwire_c500 c500 vss 10f
cwire_c500b c500b vss 10f
cwire_c1g c1g vss 6f
cwire_c1gb c1gb vss 6f
cwire_p04 p04 vss 4f
cwire_p26 p26 vss 4f
cwire_p15 p15 vss 4f
cwire_p37 p37 vss 4f
cwire_even even vss 4f
cwire_odd odd vss 4f
cwire_serial serial vss 4f
.ends
