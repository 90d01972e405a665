# Input switch resistance near 1 V

The first pass gate (6 um NMOS, 12 um PMOS) measured up to 1.8 kohm with the pad near 1.0 V, against a limit of 150 ohm. At that level the NMOS has little overdrive left and the PMOS, with its n-well on VDD, loses about 0.2 V of overdrive to body effect. The PMOS was moved into its own n-well tied to the pad and both devices were widened to 36 um and 96 um, which gives 120 to 133 ohm at the three corners.
