# Slicer kick during the cal short

With a small cal short (2 um NMOS, 4 um PMOS, about 1.8 kohm) the slicer input sat 10.5 mV below vref while the slicers integrated at tt, and the trim would have taken that in as offset. The kick lands on both slicer inputs, but in carries about 0.15 pF against the decoupling on vref, and the short was too slow to share the charge within the integration window. The short was made the same size as the pad pass gate, so in settles after a kick as it does in use, and the decoupling on vref was raised from 1.9 pF to 5 pF, which leaves under 1 mV between the two cases.
