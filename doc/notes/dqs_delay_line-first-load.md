# Delay line bench: first load lost at ss

The strobe-domain synchronizer samples `load` on the falling edges of the selected tap. The first load of a deck moves the line away from its power-up code, and the jump of the output phase left a 1.2 ns load pulse between two sampling edges at ss, so the code was never taken and every later measurement belonged to the next code. The first load of a deck is now held high for 3 ns, and the later ones, which move the delay by at most one tap, for 1.4 ns. The read-back of each code in the register is what showed the fault.
