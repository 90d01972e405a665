# Model: falling slicer clock 52 ps early in the lane

At tt, with the driver, ODT, Vref and strobe codes 27, 20, 27, 21 and 73, the model puts the rising slicer clock 6.8 ps and the falling one 4.1 ps before the middle of the DQ eye. A schematic lane run at tt with the same codes (192 bits) measured 7.4 ps and 56.4 ps before it. The means, 5.5 and 31.9 ps, are 26 ps apart, against the 25 ps that the sampling-offset row allows. The model's eye width in that run was within 2.5% of the lane's (0.953 and 0.929 UI).

The lane's waveforms show the cause. At the receive pads the strobe is high for 464 ps and low for 536 ps, so its falling crossing comes 36 ps early, while the DQ bit boundaries lie within 5 ps of the 500 ps grid. The strobe receiver also rises in 115.6 ps and falls in 107.8 ps in the lane, against the 101.4 ps of the receiver's block bench. From the pads to the slicer clocks the model's strobe path is within 21 ps of the lane's on the rising edge and 5 ps on the falling edge.

The parameter file has no figure for either effect, so the model places the falling strobe edge exactly one UI after the rising one. The fix is two more parameters, measured by the transmitter and receiver benches: the strobe's high time less its low time at the transmit pad, and the receiver's delay from a falling pad crossing. Until they exist, the falling slicer's offset in the model misses the transmitter's duty error.
