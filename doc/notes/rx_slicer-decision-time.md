# Slicer decision time at ss

With 5 fF of wire and a gate on q, the decision for a falling q took 275 ps at ss against 250 ps, while a rising q took 184 ps. A falling q passes through both NAND gates, and the 3 um feedback PMOS on q both loaded the node and fought the 1.5 um NMOS stack until qb had risen. The feedback PMOS is now 0.42 um, the set PMOS 4 um and the NMOS stack 2 um, which gives 236 ps.
