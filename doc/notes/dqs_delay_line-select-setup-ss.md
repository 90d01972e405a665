# DQS delay line: select flop setup for a rising select at ss

A select flop (`dqs_delay_flop`, clocked by tap k+2 and its mid node) takes its select through a 0.42 um pass gate pair into a dynamic master. A rising select passes well only through the PMOS gate, which is driven by the mid node and closes when the mid node rises, half a tap before the tap falls. A falling select passes through the NMOS gate until the tap falls. The setup of a rising select is therefore set by the rise of the mid node, and at ss it is about 150 to 200 ps, not the few tens of picoseconds that the opening of the window suggests.

## What happens

In the scratch decks of the pipelined select (schematic, first floorplan's wire loads, tree root) at ss, a one-tap downward step from tap 6 to tap 5 raises `seld5` 113 to 115 ps before `mid7` rises. The master node is then only partly charged when the gate closes, and `sel5` rose 370 to 406 ps after `tap7` fell, against about 165 ps for a select that settles early. `sel6` had turned off 70 to 106 ps earlier, so for that time no tap was selected. The 48 to 40 step left a 293 ps high pulse at the output, and the 48 to 44 jump (a tap down and four fine codes up) lost a pulse. With the on-coming select 91 ps before `mid7` rises, `sel5` changed a whole cycle late and the downward step lost a pulse too.

At tt and ff the same select settles 296 and 448 ps before its window, and the flops switch in the same cycle.

## What it needs

With today's multiplexer the fall of `bus` to `seld` must be about 320 ps at ss, against 397 ps for the present decode. A multiplexer 150 to 250 ps faster moves the windows that much later against `bus` and is enough on its own. The other ways are an on-coming transition that falls at the select flop (active-low selects with an inverting master), or a select flop whose rising data does not depend on the PMOS gate alone, each of which changes the tap load and the clock-to-output time of the select flop.
