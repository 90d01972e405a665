# Slicer trim lines

The first trim used NMOS varactors with the trim lines on source and drain, and the offset at code 32 moved by 12 mV when the lines were driven through 1 kΩ instead of directly. Every swing of xn pushed channel charge into the lines, so the trim depended on whatever drives them. Each trim capacitor is now grounded through an NMOS switch, so a trim line carries only gate current and code 32 reads within 0.1 mV of zero.
