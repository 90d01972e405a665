# Lane operating point

The first whole-lane run at tt stopped the bench although ngspice finished the transient. At the operating point ngspice warned of a singular matrix at a node of the delay line's multiplexer, left dynamic until the first load, then found the point by source stepping. The bench's log check had treated that warning as a failure. It now fails a run only on an ngspice error, an aborted simulation or a collapsed time step, and the run itself gave 0 errors in 192 bits.

## Operating point without stepping

The lane deck still finds its operating point only by stepping. In scratch decks of the lane's netlist on commit fc3ce23 (schematic, codes of the committed tt, ss and ff sets, sf and fs at 1.8 V and 25 C with the tt codes, 2 ns of transient), Newton's method failed at every process corner, dynamic gmin stepping failed, and true gmin stepping found the point.

| Corner | Method that converged | CPU seconds, 2 ns deck |
|---|---|---|
| tt | true gmin stepping | 36 |
| ss | true gmin stepping | 38 |
| ff | true gmin stepping | 54 |
| sf | true gmin stepping | 46 |
| fs | true gmin stepping | 37 |

### Nodes with no defined state

Read node by node, the tt operating point holds these states that nothing drives at power-up:

- Every latch mux of the three serializers has its two input latches closed while the bench clocks start low, so `s0` and `s1` float. Both strobe serializers then send the same level, DQS_t and DQS_c both sit at 0.70 V, and the DQS receiver works at zero differential input (`mirror` 0.95 V, `amp` 1.13 V). The level of the whole strobe path then depends on the receiver's offset.
- In the delay line, the closed stage of every dynamic flop floats at about 0.89 V (`xsync1.m`, `xpipe_fine0.m`, `xfine_clock_load.m`, `s2_m` and `xretime0.m` at 1.24 V). The slave of select flop 10 floats, so `sel10` sits at 0.62 V and no tap is fully selected, and register bit 5 rests at its metastable point (`cb5` 1.30 V, `cbb5` 0.83 V).
- In the deserializer, the masters of the shift registers and of the output register float at 0.89 V.

With `.nodeset` on all 431 nets of the delay line at the values that gmin stepping found, Newton's method converged at once at tt, so the line's state decides the all-on start.

Two further causes are numerical. The delay line alone, with its supply and every input at 0 V, needs gmin stepping under KLU (the iteration returns NaN on every node) and converges under Sparse 1.3. At -40 C a single SKY130 inverter whose input is high fails Newton's method from ngspice's own first guess, with the tt or the ff models and with either solver, and converges at once when its output is given `.nodeset` 0 V. At -30 C and above it converges. At ff, every powered node that an NMOS pulls low therefore needs a first guess near its logic level.

### Attempts

A 1 nS shunt from every node to ground (`rshunt=1e9`) was tried first as a probe, with every supply on. It gave Newton's method at tt, dynamic gmin stepping at ss, sf and fs, and source stepping at ff (156 CPU seconds). It defines no latch state and was dropped.

Three defined starts were then tried, each from power-up. Every supply but the DQ receiver's ramps from 0 V in 500 ps, so Vref is settled, and `.ic` holds the nodes of the ramped blocks at 0 V during the operating point.

| Attempt | Start | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| 1 | `.ic` 0 V on every net inside the serializers, the DQS receiver, the line, the tree and the dummy loads, on the nets between them and on the deserializer's output masters, with the slicers' latch outputs set | Newton, 62 s | Newton, 44 s | dynamic gmin, 1520 s | Newton, 52 s | Newton, 67 s |
| 2 | The nets taken from the netlist, so that an extracted line gets the same start (every net inside a block on ramped supplies alone, less those that a resistor ties to a port), and the deserializer on a supply of its own that ramps | Newton, 51 s | not run | dynamic gmin, stopped after 31 minutes | not run | not run |
| 3 | As 2, with `.nodeset` 0 V on the nets inside the blocks already on | not run | not run | dynamic gmin, stopped after 20 minutes | not run | not run |

The times are CPU seconds of the 2 ns deck. At ff in attempt 1, the deserializer's flops passed their highs through the NMOS alone (1.44 V), because the discharged tree held both of its clocks low. Attempt 2 removed them, but the blocks that stay on (the Vref DAC's bit drivers and legs, the ODT gates of the DQ pad, the slicers) still have NMOS pulling nodes low at -40 C. A first guess of 0 V is wrong for the nodes that are high, and a wrong first guess fails as the default one does (the Vref DAC alone at ff still needed gmin stepping with its bit drivers guessed at 0 V).

The power-up start is not used, because at ff its gmin stepping is far slower than the all-on deck's. The lane deck starts as before, with every supply on, and from power-up only when ngspice finds no operating point.

### What is left

A start that avoids stepping at ff needs a first guess at logic level for every block that is on at the operating point, for example from a switch-level evaluation of the netlist from its tied codes, or fewer blocks on at the operating point with Vref held some other way. Neither was tried.
