# Vref ripple from the slicer kick

With 1.9 pF of decoupling the ripple on vref reached 6.9 mV at tt and 8.5 mV at ff when both slicers were clocked on a 1010 pattern, against a budget of 5 mV. The kick charge grows with the slicer input devices, which had been widened to 16 um for decision time. The decoupling was raised to 5 pF (one 40 um by 16 um NMOS gate), which gives 2.6 to 3.7 mV over the three corners.
