# DQS delay line: tri-state bus too slow

A tri-state inverter per tap on one shared bus was tried to remove the position dependence. Sixteen drains on the bus gave a 600 ps edge at ss, and the enable of each PMOS stack came from a dynamic flop node that drifted, so the output stopped toggling. The tree of symmetric 2-input gates replaced it.
