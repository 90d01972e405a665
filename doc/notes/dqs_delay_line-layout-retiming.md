# Delay line layout: fine code retimed too late

The first extraction of the drawn line passed DRC and LVS, but its 128-code table failed at ss and ff: the register read back the wrong codes (code 1 read as 3 at ff, code 32 as 48 at ss, and a bit at 1.36 V at ss), and with the coupling between the register clocks taken out of the netlist, so that the codes read back, the fine steps came out as 5.1, 8.7, 12.6, -25.3 and 45.7 ps at ss against about 14 ps on the schematic.

## Causes

The schematic's wire estimates left out the code register's clocks and underestimated the rest. Extracted wiring, coupling included:

| Net | Schematic estimate | Extracted |
|---|---|---|
| tap k, mid k (k = 2 to 15) | 1.0, 0.4 fF | 4.88, 4.36 fF |
| bus, fine_a (the fine nodes) | 1 fF each | 19.8, 21.2 fF (15.9 fF of `fine_a` runs to the control section's flops) |
| fine0, fineb0 (unit lines of bit 0) | 3 fF each | 9.7, 11.8 fF |
| sync2, sync2b (register clocks) | none | 33.6, 34.1 fF, 10.4 fF of it between the two |

The fine code is retimed on the fall of `bus` and must reach the units before the next rising edge comes through the fine stage, half a strobe period later, or less when the new code selects an earlier tap. With the drawn wires the chain from the fall of `bus` to `fine0` took 572 ps at ss (171 ps to `fine_a`, then 97, 102, 109 and 94 ps through the flop and the three drivers) against 271 ps on the schematic, so the units changed while the measured edge was passing. The register's clocks, slowed and coupled, made it take the code up to 2.43 ns after `load` rose, after the bench had already moved the pins.

## Changes

- The fine retiming flops' output pass gates are 1.26 um (bit 0) and 1.68 um (bits 1 and 2), their inverters 2/4 and 2.2/4.4 um for bits 0 and 1, and the bit-0 drivers 3/6 um, sized for the drawn unit lines.
- The flops clocked by `bus` were given their own complement clock (`fine_c`, an inverter of 2/4 um on `bus`), which took their 16 fF of wiring off the fine node `fine_a`. With `fine_c` and the old driver sizes the chain from the fall of `bus` to `fine0` took 465 ps at ss on the extracted netlist (102 ps to `fine_c`, then 119, 107, 78 and 59 ps), still too late for a new code that selects an earlier tap. It also moved the flops' clock gates from `fine_a` to `bus`, so on the schematic the fine stage lost its balance between edges and the strobe duty stack rose from 25.8 to 35.2 ps at tt (block bench, schematic). `fine_c` was taken out again; the next floorplan must keep the flops' clock wiring short instead.

The chain of the extracted netlist with the wider gates was not timed on its own, because the coarse select failure below stops the decks first.

Moving `sync2b` to a met1 track further from `sync2` in the register rows was tried and failed LVS on every free track (6 to 10), because the rows' other wiring uses them; the coupling stays.

## Code hold in the table decks

With the wider gates drawn, the reduced decks of the block bench still read the next slot's code at ss and ff (code 32 read as 40 at ss, 8 as 16 at ff). The register took the code 1.3 to 2.5 ns after `load` rose (1.33 to 2.47 ns over the three corners), while the decks moved the pins 0.2 ns before the next load, 2.3 ns after this one, inside the 2.5 ns hold that the line's own comment asked for. The decks now set each code 0.5 ns after its load rises and hold it until 0.5 ns after the next, and the line asks for its pins to be valid from 0.5 ns until 3 ns after `load` rises. The logic raises `load` with the new code and holds the code for at least two word clocks, so it meets that window with room to spare.

The ss decks then still lost a load: a `load` high for 1.4 ns and low for 1.1 ns in each 2.5 ns slot left the synchronizer one low sample at best, and with the drawn clock wiring it missed it, so `sync2` stayed high across two slots and the register kept the following code (code 32 read as 40 at ss). The line asks for `load` to stay high, and then low, for longer than a strobe period plus the delay change of the new code, about 1.1 ns at ss; the decks now hold it high and low for 1.25 ns each.

## Coarse select too late

The next ff decks still lost a load, and this time the strobe itself lost a pulse: when the register moved from code 0 to code 0 again after a wrong power-up code, `seld0` rose 645 ps after `sync2` and only 90 ps before the fall of tap 2 that clocks select 0, so the select flop missed it and no tap was selected for a period. The predecode outputs `hi0` to `hi3` and `lo0` to `lo3` each carry 34 to 46 fF, about 30 fF of it drawn line, and the 0.84/0.84 um NAND gates took 190 ps to pull them at ff. The gates are now 1.26/2.52 um. With them the block bench on the extracted netlist read back every code at ff, but at ss a register bit (`cb2`) was still at 1.36 V when read, 0.8 ns after the register took the code, and at tt the strobe still lost a pulse (`dqs_delay_line-layout-select-window.md`).
