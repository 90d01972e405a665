# Vref decoupling at 1 GHz

The decoupling on vref was one NMOS gate 40 um wide and 16 um long. The transistor model is quasi-static, so the simulation saw all of its 5 pF, but the channel under a 16 um gate has an RC of about 0.8 ns, which leaves about 2 pF working against the slicer kick at 1 GHz (hand estimate), and a kickback of 7 to 8 mV against the 5 mV budget. The same 640 um^2 of gate is now 32 fingers of 20 x 1 um, whose channel RC is about 3 ps, so the whole capacitance works at 1 GHz. The ladder also carries its estimated poly capacitance now (about 1 pF). Because the model is quasi-static, the simulated kickback does not show the difference: it reads 3.5 mV at tt with both slicers clocked on a 1010 pattern (schematic).
