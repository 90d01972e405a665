# Input switch n-well

The PMOS of the pad pass gate had its n-well on the pad, which avoids body effect but forward-biases the well junction when `cal` is set with the pad low, and the well diode was not in the netlist. With the well on vdd and the old 36 um and 96 um devices, the worst resistance rose to 248 ohm at tt near 1.0 V (schematic, DC sweep of the pad from 0.75 V to VDD), against a budget of 150 ohm. The devices are now 72 um and 160 um, and the short to vref is sized the same, which gives 140.5 ohm at tt, 114.6 ohm at ss and 119.6 ohm at ff.
