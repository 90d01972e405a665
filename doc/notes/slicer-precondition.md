# Forced decisions in the threshold search

Each test of the threshold searches follows a clock cycle that forces a zero or a one, so the two answers bracket the slicer's memory of its last decision. The forced cycles first sat at -50 and +50 mV from the common mode. At ff the trim moves the threshold past -50 mV at low codes, so the forced zero was no forced zero there, and the table showed jumps of 4.5 and 4.9 mV between codes 6 and 7 and between 57 and 58 (schematic). The forced levels now sit 50 mV either side of the level under test, and the ff table runs smoothly from code to code.
