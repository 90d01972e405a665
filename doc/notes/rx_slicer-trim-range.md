# Slicer trim range and steps

The first trim switched binary-weighted MOS capacitors on xp only, against a fixed 32 units on xn. Adding capacitance to one node gives less threshold shift per unit than taking it away, so the range was lopsided: -43 to +30 mV at tt from code 32 (threshold search deck at 1.273 V common mode, schematic), and smaller and more lopsided at ss. The steps also grew towards code 0, where xp carries the least capacitance.

The xn capacitors are now switched by the complement of the code, with one unit always on, so a code step moves one unit from xn to xp and the total load stays at 64 units. The steps are even and the range is symmetric about code 32. With the unit shrunk from 0.42 x 0.35 um to 0.42 x 0.18 um, the threshold table gave -42.3 to +42.6 mV in steps of 1.27 to 1.57 mV at tt (1.273 V) and -29.0 to +28.6 mV in steps of 0.86 to 1.05 mV at ss (1.209 V), both schematic.

At ff that unit still gave steps of 1.88 to 2.29 mV over -61.6 to +62.3 mV (1.337 V), against 2 mV. The unit is now the minimum 0.42 x 0.15 um, which gives 1.54 to 1.95 mV over -51.3 to +52.1 mV at ff.
