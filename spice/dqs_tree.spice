* DQS clock tree

.subckt dqs_tree in clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clkb0 clkb1 clkb2 clkb3 clkb4 clkb5 clkb6 clkb7 vdd vss

* root at the centre of the byte
xroot in root vdd vss dqs_tree_buffer

* trunk to the quarter points
* 75 um of 1 um met3 each way, 0.2 fF/um and 0.05 ohm/um
cwire_trunk_left_near root vss 7.5f
rwire_trunk_left root trunk_left 3.75
cwire_trunk_left_far trunk_left vss 7.5f
cwire_trunk_right_near root vss 7.5f
rwire_trunk_right root trunk_right 3.75
cwire_trunk_right_far trunk_right vss 7.5f

* branches
* 37.5 um each way from every trunk end. The root drives the whole tree, because a buffer at each quarter point added 100 ps to the strobe path at ss.
cwire_branch_0_near trunk_left vss 3.75f
rwire_branch_0 trunk_left branch_0 1.9
cwire_branch_0_far branch_0 vss 3.75f
cwire_branch_1_near trunk_left vss 3.75f
rwire_branch_1 trunk_left branch_1 1.9
cwire_branch_1_far branch_1 vss 3.75f
cwire_branch_2_near trunk_right vss 3.75f
rwire_branch_2 trunk_right branch_2 1.9
cwire_branch_2_far branch_2 vss 3.75f
cwire_branch_3_near trunk_right vss 3.75f
rwire_branch_3 trunk_right branch_3 1.9
cwire_branch_3_far branch_3 vss 3.75f

* twigs to the splits
* 18.75 um each way from every branch end
cwire_twig0_near branch_0 vss 1.9f
rwire_twig0 branch_0 twig0 0.95
cwire_twig0_far twig0 vss 1.9f
cwire_twig1_near branch_0 vss 1.9f
rwire_twig1 branch_0 twig1 0.95
cwire_twig1_far twig1 vss 1.9f
cwire_twig2_near branch_1 vss 1.9f
rwire_twig2 branch_1 twig2 0.95
cwire_twig2_far twig2 vss 1.9f
cwire_twig3_near branch_1 vss 1.9f
rwire_twig3 branch_1 twig3 0.95
cwire_twig3_far twig3 vss 1.9f
cwire_twig4_near branch_2 vss 1.9f
rwire_twig4 branch_2 twig4 0.95
cwire_twig4_far twig4 vss 1.9f
cwire_twig5_near branch_2 vss 1.9f
rwire_twig5 branch_2 twig5 0.95
cwire_twig5_far twig5 vss 1.9f
cwire_twig6_near branch_3 vss 1.9f
rwire_twig6 branch_3 twig6 0.95
cwire_twig6_far twig6 vss 1.9f
cwire_twig7_near branch_3 vss 1.9f
rwire_twig7 branch_3 twig7 0.95
cwire_twig7_far twig7 vss 1.9f

* splits at the slicer pairs
xsplit0 twig0 clk0 clkb0 vdd vss dqs_tree_split
xsplit1 twig1 clk1 clkb1 vdd vss dqs_tree_split
xsplit2 twig2 clk2 clkb2 vdd vss dqs_tree_split
xsplit3 twig3 clk3 clkb3 vdd vss dqs_tree_split
xsplit4 twig4 clk4 clkb4 vdd vss dqs_tree_split
xsplit5 twig5 clk5 clkb5 vdd vss dqs_tree_split
xsplit6 twig6 clk6 clkb6 vdd vss dqs_tree_split
xsplit7 twig7 clk7 clkb7 vdd vss dqs_tree_split
.ends
