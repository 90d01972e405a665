# Channel section count with .if blocks

The first ladder built each segment from binary blocks of 1 to 64 sections chosen with `.if` on the section count. It ran on its own, but in any deck that also included the corner header ngspice reported the kit's resistor and capacitor parameters (rrdl, cp1f and others) as undefined, and the same happened with a single trivial `.if` in an included file. Each segment now holds explicit section lines, and the model refuses a deck whose line count differs from the segment's count parameter.
