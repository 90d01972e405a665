# DQS delay line: odd taps stepped differently on falling edges

A first multiplexer level of AND-OR-invert gates, one for each pair of taps, was tried to save a gate delay. Its pull-up conducts through the unselected tap of the pair whenever that tap is low, and the earlier tap of a pair is low when the later one falls. Falling edges therefore stepped 77 ps and 126 ps on alternate taps at ss. Select devices four times wider than the tap devices brought this to 77 and 88 ps at tt, but not below. The first level is now one NAND gate for each tap and the second a 4-input NAND with its stacks rotated, so no tap's path depends on another tap. Falling-edge tap steps now lie between 102 and 109 ps at ss, with no odd and even pattern.
