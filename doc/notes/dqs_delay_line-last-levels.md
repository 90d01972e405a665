# DQS delay line: last multiplexer levels drifted from ff to ss

The NOR2 level's PMOS stacks slow down more from ff to ss than inverters, so two other forms of the last two levels were tried in settled-edge decks on the schematic with the first floorplan's wiring.

A NAND4 fed straight from the four NAND4 outputs of the second level combines active-high inputs, so its output sat high and the line stopped toggling at ss. An inverter on each second-level output ahead of that NAND4 fixes the logic and saves about 70 ps at ss against the NOR2 and NAND2, but it puts both NAND4 levels' 4-high NMOS stacks on the falling output edge. At code 0 the line's rise less fall was then −65 ps at ss and −7 ps at ff, a drift of 58 ps between the corners, against a limit of 25 ps at ss and 12 ps at ff.

The NOR2 and the two-input NAND onto `bus` were put back, because the NOR2's PMOS stacks sit on the other output edge and cancel most of that drift. With 0.8 um stacks against 3.2 um PMOS in the NAND4 and 0.88 um NMOS in the NOR2, rise less fall at code 0 is +16 ps at ss and +2 ps at ff.
