# Counting the strobe delay

Td, from the receive-pad strobe crossing to the slicer clock, can be longer than one strobe period, so the clock edge that a pad edge makes cannot be found as the next one. A first version paired pad (or receiver) and clock edges by their count from the start of the run. In the tt lane run with code 73 (schematic) it gave 2746 ps where the block delays give 1725 ps: after the operating point the delay line dropped two strobe edges (the slicer clock rose at 6.44 ns and next at 9.10 ns), so the count was one period off while every later edge looked regular.

The strobe now carries a marker like a read preamble: its fourth word is 1000 1010 instead of 1010 1010, a low of three UI, sent after the code is applied and before the deserializer leaves reset. The first rising edge after the long low is found at the pads and at the slicer clock, and the edges that follow pair one for one from there. A runt or a lost edge after the marker fails the measurement.
