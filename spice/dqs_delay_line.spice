* DQS delay line

* chain cell
.subckt dqs_delay_tap in mid out vdd vss
* 1.6/3.2 inverters give about 77 ps a tap at ff and 125 ps at ss under the multiplexer, flop and wire loads
xan mid in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* The 1.8/1.8 gates make up the mid node's load to the tap node's, which carries the multiplexer input, so both edges see the same tap delay. A 2.3 um PMOS made the falling taps 0.8 ps a tap late at ff once the mid node carried its wire estimate.
xcn vss mid vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcp vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends

* code pin buffer
.subckt dqs_delay_code_input code ca cab vdd vss
* 1.26/2.52 um, because a coarse bit drives up to 7.7 fF of route and two exclusive-OR inputs on each output
xin cab code vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xip cab code vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xjn ca cab vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xjp ca cab vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends

* exclusive OR
.subckt dqs_delay_xor a ab b bb y vdd vss
* 2.52 um series PMOS and 1.26 um series NMOS drive the 10 fF route to the register within 0.33 ns of the pin at ss. With 0.84/0.42 um the rising output took 0.65 ns and the register missed it.
xp0 u0 ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp1 y b u0 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp2 u1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp3 y bb u1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn0 y a d0 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 d0 b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2 y ab d1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 d1 bb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* dynamic flop, taken on the fall of clk
.subckt dqs_delay_flop d clk clkb q vdd vss
xtmn d clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmp d clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximn mq m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximp mq m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsn mq clkb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsp mq clk qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* wires, first floorplan's extraction (select flop)
cwire_m m vss 1.35f
cwire_mq mq vss 0.81f
cwire_qb qb vss 1.39f
.ends

* static flop, taken on the rise of clk, code register
.subckt dqs_delay_register_flop d clk clkb x y vdd vss
* Clocked feedback holds the code between loads for as long as the logic wants. x is the slave node, y its inverse.
xtmn d clkb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmp d clk m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide slave, so x reaches its rail within 0.8 ns of sync2 at ss
ximn mq m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ximp mq m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xfmp1 fmp mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmp2 m clkb fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmn2 m clk fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmn1 fmn mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtsn mq clk x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtsp mq clkb x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xisn y x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xisp y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfsp1 fsp y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsp2 x clk fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsn2 x clkb fsn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfsn1 fsn y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wires, first floorplan's extraction
cwire_m m vss 2.93f
cwire_mq mq vss 2.93f
.ends

* static flop with both outputs, taken on the fall of bus, coarse pipeline
.subckt dqs_delay_pipeline_flop d clk clkb write q qb vdd vss
xtmn d clk m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtmp d clkb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ximn mq m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ximp mq m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* master keeper, on while clk is low
xfmp1 fmp mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmp2 m clk fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmn2 m clkb fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfmn1 fmn mq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The slave is two clocked inverters that share one clock device on each side, because exactly one of them switches. write (high while bus is low) opens the pull-downs one gate after bus falls, and clk the pull-ups a gate later.
xwn foot write vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwx x m foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwb xb mq foot vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhp head clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhx x m head vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhb xb mq head vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Weak cross-coupled pair, which holds the slave while bus is high and keeps its two nodes complementary from power-up on.
xkxp x xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkxn x xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbp xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkbn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* each drives two predecode gates beside it
xoqn q x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoqp q x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xobn qb xb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobp qb xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wires, estimated as the first floorplan's retiming flop
cwire_m m vss 1.89f
cwire_mq mq vss 1.68f
cwire_foot foot vss 1.0f
cwire_x x vss 2.21f
cwire_xb xb vss 2.21f
.ends

* dynamic flop and line drivers, taken on the fall of clk, one fine bit
.subckt dqs_delay_fine_retime d clk clkb line lineb vdd vss
xtmn d clk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmp d clkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ximn mq m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
ximp mq m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xjmn md mq vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xjmp md mq vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* One slave for each line, so both lines switch one gate after the clock. The 1.26 um NMOS side passes the node that falls when fine_clockb rises, and the 1.68 um PMOS side the node that rises when fine_clock falls a gate later, with the master inverters widened to match.
xtsn mq clkb x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtsp mq clk x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtbn md clkb xb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtbp md clk xb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* line drivers, sized for bit 2's eight units and used for every bit
* The 3 um NMOS pulls a line down soon after the late slave node rises, so every line switches within 275 ps of the fall of bus at ss.
xisn line x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisp line x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibn lineb xb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xibp lineb xb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wires, estimated as the first floorplan's retiming flop
cwire_m m vss 1.89f
cwire_mq mq vss 1.68f
cwire_md md vss 1.0f
cwire_x x vss 2.21f
cwire_xb xb vss 2.21f
.ends

* two-input NAND, predecode line driver
.subckt dqs_delay_nand2 a b y vdd vss
* drives a 34 to 46 fF predecode line and four decode gates
xn0 s b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1 y a s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends

* two-input NOR
.subckt dqs_delay_nor2 a b y vdd vss
* The wide series pull-up sets how fast the on-coming select rises.
xp0 s a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xp1 y b s vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xn0 y b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* first multiplexer level
.subckt dqs_delay_mux_select sel tap y vdd vss
* The 2 um PMOS lifts the 10 fF first-level wire about as fast as the stack pulls it down.
xn0 y sel s vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn1 s tap vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xp0 y sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 y tap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* four-input NAND, stacks rotated
.subckt dqs_delay_mux_nand4 a b c d y vdd vss
* 0.8 um stacks against 3.2 um PMOS, with the NOR2 below, hold the line's rise less fall within 25 ps from ff to ss.
xn00 y a s00 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn01 s00 b s01 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn02 s01 c s02 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn03 s02 d vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn10 y b s10 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn11 s10 c s11 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn12 s11 d s12 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn13 s12 a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn20 y c s20 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn21 s20 d s21 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn22 s21 a s22 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn23 s22 b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn30 y d s30 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn31 s30 a s31 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn32 s31 b s32 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xn33 s32 c vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp0 y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp2 y c vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp3 y d vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
.ends

* two-input NOR, stacks swapped
.subckt dqs_delay_mux_nor2 a b y vdd vss
xp0 y a s0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp1 s0 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp2 y b s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp3 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
xn1 y b vss vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
.ends

* switched load unit, mid node
.subckt dqs_delay_fine_unit_mid node line lineb vdd vss
* The gates of an NMOS and a PMOS, the kinds of input that load a tap node, with their channels on a code line instead of a supply. An unselected unit keeps only its overlap load, so the gates are long and narrow. At 0.15 um the overlap of the off units added about 50 ps at code 0 at ss.
* The mid unit carries more NMOS and the tap unit more PMOS than the other. Equal units gave the falling output 8% more fine range than the rising one at ff.
xn lineb node lineb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.78 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp line node line vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.86 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* switched load unit, tap node
.subckt dqs_delay_fine_unit_tap node line lineb vdd vss
xn lineb node lineb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.70 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp line node line vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt dqs_delay_line in code6 code5 code4 code3 code2 code1 code0 load out vdd vss

* tap chain
* Cell 0 drives tap 0 like every other tap, at the cost of a tap of insertion delay. Cells 16 and 17 only clock the select flops of taps 14 and 15.
xtap0 in mid0 tap0 vdd vss dqs_delay_tap
xtap1 tap0 mid1 tap1 vdd vss dqs_delay_tap
xtap2 tap1 mid2 tap2 vdd vss dqs_delay_tap
xtap3 tap2 mid3 tap3 vdd vss dqs_delay_tap
xtap4 tap3 mid4 tap4 vdd vss dqs_delay_tap
xtap5 tap4 mid5 tap5 vdd vss dqs_delay_tap
xtap6 tap5 mid6 tap6 vdd vss dqs_delay_tap
xtap7 tap6 mid7 tap7 vdd vss dqs_delay_tap
xtap8 tap7 mid8 tap8 vdd vss dqs_delay_tap
xtap9 tap8 mid9 tap9 vdd vss dqs_delay_tap
xtap10 tap9 mid10 tap10 vdd vss dqs_delay_tap
xtap11 tap10 mid11 tap11 vdd vss dqs_delay_tap
xtap12 tap11 mid12 tap12 vdd vss dqs_delay_tap
xtap13 tap12 mid13 tap13 vdd vss dqs_delay_tap
xtap14 tap13 mid14 tap14 vdd vss dqs_delay_tap
xtap15 tap14 mid15 tap15 vdd vss dqs_delay_tap
xtap16 tap15 mid16 tap16 vdd vss dqs_delay_tap
xtap17 tap16 mid17 tap17 vdd vss dqs_delay_tap
* select flop clock loads
* Taps 0 and 1 clock no select flop, so each carries an idle copy of one, its input held low as in every unselected flop.
xclock_load0 vss tap0 mid0 clock_idle0 vdd vss dqs_delay_flop
xclock_load1 vss tap1 mid1 clock_idle1 vdd vss dqs_delay_flop
* wires, first floorplan's extraction
cwire_in in vss 4.23f
* wires, estimated
* The first floorplan's slice without a flop clock sets the base, 3.4 fF on a tap node and 4.4 fF on a mid node. Each select flop sits above the cell that clocks it, in the same slice, and its select runs the two slices back to its multiplexer gate. Its clock stubs add about 8 um of met2 and 1 um of met1 with a via stack to each node, 1.0 fF at 0.1 fF/um. The kit's extraction values give 0.085 and 0.078 fF/um for minimum met1 and met2 over the substrate, and crossings add to that.
cwire_mid0 mid0 vss 5.4f
cwire_tap0 tap0 vss 4.4f
cwire_mid1 mid1 vss 5.4f
cwire_tap1 tap1 vss 4.4f
cwire_mid2 mid2 vss 5.4f
cwire_tap2 tap2 vss 4.4f
cwire_mid3 mid3 vss 5.4f
cwire_tap3 tap3 vss 4.4f
cwire_mid4 mid4 vss 5.4f
cwire_tap4 tap4 vss 4.4f
cwire_mid5 mid5 vss 5.4f
cwire_tap5 tap5 vss 4.4f
cwire_mid6 mid6 vss 5.4f
cwire_tap6 tap6 vss 4.4f
cwire_mid7 mid7 vss 5.4f
cwire_tap7 tap7 vss 4.4f
cwire_mid8 mid8 vss 5.4f
cwire_tap8 tap8 vss 4.4f
cwire_mid9 mid9 vss 5.4f
cwire_tap9 tap9 vss 4.4f
cwire_mid10 mid10 vss 5.4f
cwire_tap10 tap10 vss 4.4f
cwire_mid11 mid11 vss 5.4f
cwire_tap11 tap11 vss 4.4f
cwire_mid12 mid12 vss 5.4f
cwire_tap12 tap12 vss 4.4f
cwire_mid13 mid13 vss 5.4f
cwire_tap13 tap13 vss 4.4f
cwire_mid14 mid14 vss 5.4f
cwire_tap14 tap14 vss 4.4f
cwire_mid15 mid15 vss 5.4f
cwire_tap15 tap15 vss 4.4f
cwire_mid16 mid16 vss 5.4f
cwire_tap16 tap16 vss 4.4f
cwire_mid17 mid17 vss 5.4f
cwire_tap17 tap17 vss 4.4f

* code inputs
* The register samples the pins on the second falling edge of the selected tap after load rises, 1.35 to 2.5 ns later at ss with the drawn clock wiring. At ss a pin that changes up to 0.78 ns after load rises is still taken, Gray bits included, on the slowest tap step and with load just early enough for the synchronizer. The pins must be valid from 0.5 ns until 3 ns after load rises, and the logic holds them for whole word clocks. Load must stay high, and then low, for longer than a strobe period plus the delay change that the new code makes.
* The new code reaches the taps and the fine units two falls of bus after the register takes it, and the first output edge that carries it leaves 2.3 to 2.5 ns after sync2 rises at every corner.
xcode0 code0 ca0 cab0 vdd vss dqs_delay_code_input
xcode1 code1 ca1 cab1 vdd vss dqs_delay_code_input
xcode2 code2 ca2 cab2 vdd vss dqs_delay_code_input
xcode3 code3 ca3 cab3 vdd vss dqs_delay_code_input
xcode4 code4 ca4 cab4 vdd vss dqs_delay_code_input
xcode5 code5 ca5 cab5 vdd vss dqs_delay_code_input
xcode6 code6 ca6 cab6 vdd vss dqs_delay_code_input
* wires, first floorplan's extraction
cwire_code0 code0 vss 1.85f
cwire_ca0 ca0 vss 0.83f
cwire_cab0 cab0 vss 3.55f
cwire_code1 code1 vss 1.91f
cwire_ca1 ca1 vss 0.85f
cwire_cab1 cab1 vss 3.63f
cwire_code2 code2 vss 1.89f
cwire_ca2 ca2 vss 0.83f
cwire_cab2 cab2 vss 3.64f
cwire_code3 code3 vss 2.83f
cwire_ca3 ca3 vss 3.64f
cwire_cab3 cab3 vss 4.88f
cwire_code4 code4 vss 2.82f
cwire_ca4 ca4 vss 6.12f
cwire_cab4 cab4 vss 7.73f
cwire_code5 code5 vss 2.80f
cwire_ca5 ca5 vss 6.32f
cwire_cab5 cab5 vss 7.69f
cwire_code6 code6 vss 2.65f
cwire_ca6 ca6 vss 3.10f
cwire_cab6 cab6 vss 6.77f
cwire_load load vss 4.61f

* coarse code to Gray
* One coarse bit changes per tap step, so the one-hot decode never passes through a third tap while the register updates.
xgray3 ca3 cab3 ca4 cab4 gray3 vdd vss dqs_delay_xor
xgray4 ca4 cab4 ca5 cab5 gray4 vdd vss dqs_delay_xor
xgray5 ca5 cab5 ca6 cab6 gray5 vdd vss dqs_delay_xor
xgi6n gray6 cab6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgi6p gray6 cab6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* wires, first floorplan's extraction
cwire_gray3 gray3 vss 10.18f
cwire_gray4 gray4 vss 10.45f
cwire_gray5 gray5 vss 9.42f
cwire_gray6 gray6 vss 5.33f

* load synchronizer
* Clocked when the selected tap falls (the falling edge of bus), so the new code settles well before the taps fall again.
xsync1 load fine_clock fine_clockb sync1 vdd vss dqs_delay_flop
* The wide output stage drives the clocks of seven register bits.
xs2_tmn sync1 fine_clock s2_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_tmp sync1 fine_clockb s2_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_imn s2_mq s2_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2_imp s2_mq s2_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs2_tsn s2_mq fine_clockb sync2x vss sky130_fd_pr__nfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
xs2_tsp s2_mq fine_clock sync2x vdd sky130_fd_pr__pfet_01v8 w=1.51 l=0.15 ad=0.4379 as=0.4379 pd=3.6 ps=3.6
xs2_isn sync2 sync2x vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
xs2_isp sync2 sync2x vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68
xsin sync2b sync2 vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.8758 as=0.8758 pd=6.62 ps=6.62
xsip sync2b sync2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68
* wires, first floorplan's extraction
cwire_sync1 sync1 vss 2.00f
cwire_s2_m s2_m vss 1.88f
cwire_s2_mq s2_mq vss 1.90f
cwire_sync2x sync2x vss 2.29f
cwire_sync2 sync2 vss 33.57f
cwire_sync2b sync2b vss 34.09f

* strobe-domain code
xreg0 cab0 sync2 sync2b cb0 cbb0 vdd vss dqs_delay_register_flop
xreg1 cab1 sync2 sync2b cb1 cbb1 vdd vss dqs_delay_register_flop
xreg2 cab2 sync2 sync2b cb2 cbb2 vdd vss dqs_delay_register_flop
xreg3 gray3 sync2 sync2b cbb3 cb3 vdd vss dqs_delay_register_flop
xreg4 gray4 sync2 sync2b cbb4 cb4 vdd vss dqs_delay_register_flop
xreg5 gray5 sync2 sync2b cbb5 cb5 vdd vss dqs_delay_register_flop
xreg6 gray6 sync2 sync2b cbb6 cb6 vdd vss dqs_delay_register_flop
* wires, first floorplan's extraction
cwire_cb0 cb0 vss 7.95f
cwire_cbb0 cbb0 vss 2.21f
cwire_cb1 cb1 vss 8.89f
cwire_cbb1 cbb1 vss 2.20f
cwire_cb2 cb2 vss 9.38f
cwire_cbb2 cbb2 vss 2.11f
cwire_cb3 cb3 vss 8.36f
cwire_cbb3 cbb3 vss 9.01f
cwire_cb4 cb4 vss 10.38f
cwire_cbb4 cbb4 vss 10.87f
cwire_cb5 cb5 vss 10.09f
cwire_cbb5 cbb5 vss 10.80f
cwire_cb6 cb6 vss 11.12f
cwire_cbb6 cbb6 vss 12.51f

* pipeline clock
* The first gate is the only load on bus and drives only the slaves' pull-down clock devices and the next gate. The second opens the slaves' pull-ups and the masters, and the third closes the masters.
* The first stage is twice the first sizing, and the second stage's NMOS, which gives the timed fall of pipeline_clock, four times, because each clock runs along the seven flops (96 um) with 26 to 28 fF of drawn wire. At the first sizing the register's output followed bus by 589 ps at ss, and a new tap showed one period late.
xpcan pipeline_clockb bus vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpcap pipeline_clockb bus vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xpcbn pipeline_clock pipeline_clockb vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xpcbp pipeline_clock pipeline_clockb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xpccn pipeline_clockb_late pipeline_clock vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpccp pipeline_clockb_late pipeline_clock vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wires, drawn, second floorplan's extraction
cwire_pipeline_clockb pipeline_clockb vss 25.52f
cwire_pipeline_clock pipeline_clock vss 28.38f
cwire_pipeline_clockb_late pipeline_clockb_late vss 25.58f

* pipeline register
* Taken on the fall of bus one strobe period after the register, so the one-hot selects change between the sampling windows of the select flops, and the fine code waits a period with them. Every state of the coarse bits decodes to exactly one tap, so bus runs from power-up on.
* A rising select meets its flop's mid-node window with little setup at ss (doc/notes/dqs_delay_line-select-setup-ss.md). The glitch walk keeps every edge at tt, ss and ff on this schematic (doc/notes/dqs_delay_line-glitch-walk.md).
xpipe3 cb3 pipeline_clock pipeline_clockb_late pipeline_clockb coarse3 coarseb3 vdd vss dqs_delay_pipeline_flop
xpipe4 cb4 pipeline_clock pipeline_clockb_late pipeline_clockb coarse4 coarseb4 vdd vss dqs_delay_pipeline_flop
xpipe5 cb5 pipeline_clock pipeline_clockb_late pipeline_clockb coarse5 coarseb5 vdd vss dqs_delay_pipeline_flop
xpipe6 cb6 pipeline_clock pipeline_clockb_late pipeline_clockb coarse6 coarseb6 vdd vss dqs_delay_pipeline_flop
xpipe_fine0 cb0 pipeline_clock pipeline_clockb_late fine_code0 vdd vss dqs_delay_flop
xpipe_fine1 cb1 pipeline_clock pipeline_clockb_late fine_code1 vdd vss dqs_delay_flop
xpipe_fine2 cb2 pipeline_clock pipeline_clockb_late fine_code2 vdd vss dqs_delay_flop
* wires, estimated: each flop abuts its two predecode gates
cwire_coarse3 coarse3 vss 2.0f
cwire_coarseb3 coarseb3 vss 2.0f
cwire_coarse4 coarse4 vss 2.0f
cwire_coarseb4 coarseb4 vss 2.0f
cwire_coarse5 coarse5 vss 2.0f
cwire_coarseb5 coarseb5 vss 2.0f
cwire_coarse6 coarse6 vss 2.0f
cwire_coarseb6 coarseb6 vss 2.0f
* wires, estimated as the old unit lines of the same bit, which ran the same way from the control section to the fine stage
cwire_fine_code0 fine_code0 vss 10.09f
cwire_fine_code1 fine_code1 vss 11.46f
cwire_fine_code2 fine_code2 vss 16.30f

* coarse predecode
xpre_lo0 coarseb3 coarseb4 lo0 vdd vss dqs_delay_nand2
xpre_lo1 coarse3 coarseb4 lo1 vdd vss dqs_delay_nand2
xpre_lo2 coarseb3 coarse4 lo2 vdd vss dqs_delay_nand2
xpre_lo3 coarse3 coarse4 lo3 vdd vss dqs_delay_nand2
xpre_hi0 coarseb5 coarseb6 hi0 vdd vss dqs_delay_nand2
xpre_hi1 coarse5 coarseb6 hi1 vdd vss dqs_delay_nand2
xpre_hi2 coarseb5 coarse6 hi2 vdd vss dqs_delay_nand2
xpre_hi3 coarse5 coarse6 hi3 vdd vss dqs_delay_nand2
* wires, first floorplan's extraction of the predecode lines
cwire_lo0 lo0 vss 34.33f
cwire_lo1 lo1 vss 40.83f
cwire_lo2 lo2 vss 41.21f
cwire_lo3 lo3 vss 41.64f
cwire_hi0 hi0 vss 44.48f
cwire_hi1 hi1 vss 44.88f
cwire_hi2 hi2 vss 45.59f
cwire_hi3 hi3 vss 37.44f

* one-hot select
xdec0 hi0 lo0 seld0 vdd vss dqs_delay_nor2
xdec1 hi0 lo1 seld1 vdd vss dqs_delay_nor2
xdec2 hi0 lo3 seld2 vdd vss dqs_delay_nor2
xdec3 hi0 lo2 seld3 vdd vss dqs_delay_nor2
xdec4 hi1 lo2 seld4 vdd vss dqs_delay_nor2
xdec5 hi1 lo3 seld5 vdd vss dqs_delay_nor2
xdec6 hi1 lo1 seld6 vdd vss dqs_delay_nor2
xdec7 hi1 lo0 seld7 vdd vss dqs_delay_nor2
xdec8 hi3 lo0 seld8 vdd vss dqs_delay_nor2
xdec9 hi3 lo1 seld9 vdd vss dqs_delay_nor2
xdec10 hi3 lo3 seld10 vdd vss dqs_delay_nor2
xdec11 hi3 lo2 seld11 vdd vss dqs_delay_nor2
xdec12 hi2 lo2 seld12 vdd vss dqs_delay_nor2
xdec13 hi2 lo3 seld13 vdd vss dqs_delay_nor2
xdec14 hi2 lo1 seld14 vdd vss dqs_delay_nor2
xdec15 hi2 lo0 seld15 vdd vss dqs_delay_nor2
* wires, first floorplan's extraction
cwire_seld0 seld0 vss 1.85f
cwire_seld1 seld1 vss 1.84f
cwire_seld2 seld2 vss 1.84f
cwire_seld3 seld3 vss 1.84f
cwire_seld4 seld4 vss 1.84f
cwire_seld5 seld5 vss 1.84f
cwire_seld6 seld6 vss 1.84f
cwire_seld7 seld7 vss 1.84f
cwire_seld8 seld8 vss 1.84f
cwire_seld9 seld9 vss 1.84f
cwire_seld10 seld10 vss 1.84f
cwire_seld11 seld11 vss 1.84f
cwire_seld12 seld12 vss 1.84f
cwire_seld13 seld13 vss 1.84f
cwire_seld14 seld14 vss 1.84f
cwire_seld15 seld15 vss 1.86f

* select retiming
* Select k is clocked by the fall of tap k+2, while taps k-1 to k+2 are all low, and changes before tap k rises again. Clocking two taps later than the tap moves the sampling edges of the taps next to the selected one as late after bus as the select flop allows. Dynamic flops are enough because the taps toggle every cycle.
xsel0 seld0 tap2 mid2 sel0 vdd vss dqs_delay_flop
xsel1 seld1 tap3 mid3 sel1 vdd vss dqs_delay_flop
xsel2 seld2 tap4 mid4 sel2 vdd vss dqs_delay_flop
xsel3 seld3 tap5 mid5 sel3 vdd vss dqs_delay_flop
xsel4 seld4 tap6 mid6 sel4 vdd vss dqs_delay_flop
xsel5 seld5 tap7 mid7 sel5 vdd vss dqs_delay_flop
xsel6 seld6 tap8 mid8 sel6 vdd vss dqs_delay_flop
xsel7 seld7 tap9 mid9 sel7 vdd vss dqs_delay_flop
xsel8 seld8 tap10 mid10 sel8 vdd vss dqs_delay_flop
xsel9 seld9 tap11 mid11 sel9 vdd vss dqs_delay_flop
xsel10 seld10 tap12 mid12 sel10 vdd vss dqs_delay_flop
xsel11 seld11 tap13 mid13 sel11 vdd vss dqs_delay_flop
xsel12 seld12 tap14 mid14 sel12 vdd vss dqs_delay_flop
xsel13 seld13 tap15 mid15 sel13 vdd vss dqs_delay_flop
xsel14 seld14 tap16 mid16 sel14 vdd vss dqs_delay_flop
xsel15 seld15 tap17 mid17 sel15 vdd vss dqs_delay_flop
* wires, first floorplan's extraction
cwire_sel0 sel0 vss 2.54f
cwire_sel1 sel1 vss 2.53f
cwire_sel2 sel2 vss 2.53f
cwire_sel3 sel3 vss 2.53f
cwire_sel4 sel4 vss 2.53f
cwire_sel5 sel5 vss 2.53f
cwire_sel6 sel6 vss 2.53f
cwire_sel7 sel7 vss 2.53f
cwire_sel8 sel8 vss 2.53f
cwire_sel9 sel9 vss 2.53f
cwire_sel10 sel10 vss 2.53f
cwire_sel11 sel11 vss 2.53f
cwire_sel12 sel12 vss 2.53f
cwire_sel13 sel13 vss 2.53f
cwire_sel14 sel14 vss 2.53f
cwire_sel15 sel15 vss 2.54f

* fine code retiming
* Placed at the fine stage and clocked when fine_clock falls, a period after the pipeline register, so the unit lines switch in the low phase before the first rising edge through the new tap.
xretime0 fine_code0 fine_clock fine_clockb fine0 fineb0 vdd vss dqs_delay_fine_retime
xretime1 fine_code1 fine_clock fine_clockb fine1 fineb1 vdd vss dqs_delay_fine_retime
xretime2 fine_code2 fine_clock fine_clockb fine2 fineb2 vdd vss dqs_delay_fine_retime
* wires, estimated: each line runs along the 10.5 um unit row from a driver at its end, with one riser per unit column
cwire_fine0 fine0 vss 2.5f
cwire_fineb0 fineb0 vss 2.5f
cwire_fine1 fine1 vss 3.0f
cwire_fineb1 fineb1 vss 3.0f
cwire_fine2 fine2 vss 3.5f
cwire_fineb2 fineb2 vss 3.5f

* tap multiplexer
* A NAND gate takes each tap with its select, so no tap's path depends on another tap. The 4-input gates have four stacks with their inputs rotated, and the 2-input gates two with their inputs swapped, so every tap sees the same path and the coarse step stays even.
xmux1_0 sel0 tap0 mx1_0 vdd vss dqs_delay_mux_select
xmux1_1 sel1 tap1 mx1_1 vdd vss dqs_delay_mux_select
xmux1_2 sel2 tap2 mx1_2 vdd vss dqs_delay_mux_select
xmux1_3 sel3 tap3 mx1_3 vdd vss dqs_delay_mux_select
xmux1_4 sel4 tap4 mx1_4 vdd vss dqs_delay_mux_select
xmux1_5 sel5 tap5 mx1_5 vdd vss dqs_delay_mux_select
xmux1_6 sel6 tap6 mx1_6 vdd vss dqs_delay_mux_select
xmux1_7 sel7 tap7 mx1_7 vdd vss dqs_delay_mux_select
xmux1_8 sel8 tap8 mx1_8 vdd vss dqs_delay_mux_select
xmux1_9 sel9 tap9 mx1_9 vdd vss dqs_delay_mux_select
xmux1_10 sel10 tap10 mx1_10 vdd vss dqs_delay_mux_select
xmux1_11 sel11 tap11 mx1_11 vdd vss dqs_delay_mux_select
xmux1_12 sel12 tap12 mx1_12 vdd vss dqs_delay_mux_select
xmux1_13 sel13 tap13 mx1_13 vdd vss dqs_delay_mux_select
xmux1_14 sel14 tap14 mx1_14 vdd vss dqs_delay_mux_select
xmux1_15 sel15 tap15 mx1_15 vdd vss dqs_delay_mux_select
xmux2_0 mx1_0 mx1_1 mx1_2 mx1_3 mx2_0 vdd vss dqs_delay_mux_nand4
xmux2_1 mx1_4 mx1_5 mx1_6 mx1_7 mx2_1 vdd vss dqs_delay_mux_nand4
xmux2_2 mx1_8 mx1_9 mx1_10 mx1_11 mx2_2 vdd vss dqs_delay_mux_nand4
xmux2_3 mx1_12 mx1_13 mx1_14 mx1_15 mx2_3 vdd vss dqs_delay_mux_nand4
xmux3_0 mx2_0 mx2_1 mx3_0 vdd vss dqs_delay_mux_nor2
xmux3_1 mx2_2 mx2_3 mx3_1 vdd vss dqs_delay_mux_nor2
* last level onto bus
xmxdn0 bus mx3_0 mxd_s0 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmxdn1 mxd_s0 mx3_1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmxdn2 bus mx3_1 mxd_s1 vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmxdn3 mxd_s1 mx3_0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmxdp0 bus mx3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmxdp1 bus mx3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* wires, first floorplan's extraction
cwire_mx1_0 mx1_0 vss 9.51f
cwire_mx1_1 mx1_1 vss 9.60f
cwire_mx1_2 mx1_2 vss 9.60f
cwire_mx1_3 mx1_3 vss 9.53f
cwire_mx1_4 mx1_4 vss 9.60f
cwire_mx1_5 mx1_5 vss 9.57f
cwire_mx1_6 mx1_6 vss 9.57f
cwire_mx1_7 mx1_7 vss 9.61f
cwire_mx1_8 mx1_8 vss 9.51f
cwire_mx1_9 mx1_9 vss 9.60f
cwire_mx1_10 mx1_10 vss 9.60f
cwire_mx1_11 mx1_11 vss 9.53f
cwire_mx1_12 mx1_12 vss 9.60f
cwire_mx1_13 mx1_13 vss 9.57f
cwire_mx1_14 mx1_14 vss 9.57f
cwire_mx1_15 mx1_15 vss 9.63f
cwire_mx2_0 mx2_0 vss 6.46f
cwire_mx2_1 mx2_1 vss 6.46f
cwire_mx2_2 mx2_2 vss 6.55f
cwire_mx2_3 mx2_3 vss 6.51f
cwire_mx3_0 mx3_0 vss 9.79f
cwire_mx3_1 mx3_1 vss 9.78f
* wires, estimated
* The pipeline register and both clock buffers sit beside the last gate. bus reaches the fine cell as a tap node reaches the next cell (3.4 fF), and each clock buffer through about 3 um of met1 and a riser (0.4 fF).
cwire_bus bus vss 4.2f

* control clock buffer
* The fall of fine_clock (and the rise of fine_clockb) follows the fall of bus by two gate delays. The control section clocks on them, so bus and the fine nodes carry none of its clock load.
* Each drives about 20 fF of route, and a smaller pair let the synchronizer take load 2.56 ns after it rose at ss. Only the rise of fine_clockb and the fall of fine_clock are timed, so both inverters are skewed toward those edges. The first keeps the 6 um of gate that bus always carried, and the second's 3 um PMOS leaves fine_clockb 5 fF lighter.
xckbn fine_clockb bus vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xckbp fine_clockb bus vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xckn fine_clock fine_clockb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xckp fine_clock fine_clockb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wires, first floorplan's extraction
* The first floorplan's bus and fine_a ran to the synchronizer and fine flops. Those routes now carry fine_clock and fine_clockb.
cwire_fine_clock fine_clock vss 19.79f
cwire_fine_clockb fine_clockb vss 21.19f

* fine stage
* A copy of the chain cell with a tap's loads and wiring on both of its nodes, so the fine range tracks the tap over corners and wiring. fine_mid and fine_tap switch in opposite directions and carry the same number of units, so the fine code adds no duty error.
xfine bus fine_mid fine_tap vdd vss dqs_delay_tap
xfine_clock_load vss fine_tap fine_mid fine_idle vdd vss dqs_delay_flop
xfine_select_load vss fine_tap fine_idle_select vdd vss dqs_delay_mux_select
* Bits 1 and 2 are two and four copies of the unit on each node. Seven units give about 0.9 of a tap, so the step from the last fine code of a tap to the next tap is about 12 ps at ss, halfway between 0 and 25 ps.
xunit_mid00 fine_mid fine0 fineb0 vdd vss dqs_delay_fine_unit_mid
xunit_mid10 fine_mid fine1 fineb1 vdd vss dqs_delay_fine_unit_mid
xunit_mid11 fine_mid fine1 fineb1 vdd vss dqs_delay_fine_unit_mid
xunit_mid20 fine_mid fine2 fineb2 vdd vss dqs_delay_fine_unit_mid
xunit_mid21 fine_mid fine2 fineb2 vdd vss dqs_delay_fine_unit_mid
xunit_mid22 fine_mid fine2 fineb2 vdd vss dqs_delay_fine_unit_mid
xunit_mid23 fine_mid fine2 fineb2 vdd vss dqs_delay_fine_unit_mid
xunit_tap00 fine_tap fine0 fineb0 vdd vss dqs_delay_fine_unit_tap
xunit_tap10 fine_tap fine1 fineb1 vdd vss dqs_delay_fine_unit_tap
xunit_tap11 fine_tap fine1 fineb1 vdd vss dqs_delay_fine_unit_tap
xunit_tap20 fine_tap fine2 fineb2 vdd vss dqs_delay_fine_unit_tap
xunit_tap21 fine_tap fine2 fineb2 vdd vss dqs_delay_fine_unit_tap
xunit_tap22 fine_tap fine2 fineb2 vdd vss dqs_delay_fine_unit_tap
xunit_tap23 fine_tap fine2 fineb2 vdd vss dqs_delay_fine_unit_tap
* wires, estimated as for a tap, and 10.5 um of met1 along each unit row (1.0 fF)
cwire_fine_mid fine_mid vss 6.4f
cwire_fine_tap fine_tap vss 5.4f

* output
* The first inverter is a chain cell's input, the last load of a tap node.
xoan out_a fine_tap vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xoap out_a fine_tap vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
* Drives the tree root. The 4.8 um PMOS takes the line's rise less fall from 26 to 20 ps at ss and from 6 to 2 ps at ff, so the duty stack stays within 30 ps.
xobn out out_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xobp out out_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* wires, estimated for two neighbouring inverters
cwire_out_a out_a vss 1.0f
* first floorplan's extraction
cwire_out out vss 1.60f
.ends
