# Predriver edges

The first predriver drove the bit 5 fingers with 10-90% edges of 92 to 105 ps at tt and up to 130 ps at ss, and the minimum-size bit 0 gates were slower still. The bit 5 NAND and inverter were widened by about 1.5 times, the buffer in front of the pull-up NANDs was doubled, and the bit 0 and bit 1 gates were raised above minimum size. Bit 5 now switches in 56 to 77 ps (10-90%) at tt, and in 40 to 53 ps (20-80%) at tt and 53 to 64 ps at ss.
