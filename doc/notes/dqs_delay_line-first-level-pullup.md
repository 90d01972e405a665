# DQS delay line: first multiplexer level slow to rise

With the first floorplan's 9.6 fF on each first-level node, the 1 um PMOS of the select NAND lifted that node in 168 ps at ss while its NMOS stack pulled it down in 94 ps, so the line's falling output came 60 ps behind the rising one at code 0 (settled-edge deck, schematic, ss). The PMOS is now 2 um.

The wider PMOS also loads each tap node with more PMOS gate, and the rising taps then came 1.2 ps a tap later than the falling ones at ss and ff, about 17 ps over the line. The stand-in gates on each mid node were changed from 1.8/1.3 um to 1.8/2.3 um to follow the multiplexer input, and the rising and falling taps now agree within 1.5 ps.
