# Slicer memory at ff

The threshold of the slicer depends on its previous decision. The searches force a zero or a one in the cycle before each test and report the middle of the two thresholds as the offset, with the difference as the hysteresis band. The band is 2.6 mV at tt and 2.4 mV at ss, but 6.6 mV at ff (blocks measurement at the lane's Vref, code 32, schematic), so at ff the threshold moves by about 3.3 mV either way with the last bit. The trim search stops as soon as zero falls inside the band, which at ff leaves up to half the band in place. This is not fixed yet: the cause at ff has not been isolated, and the model takes the middle of the band as the threshold.
