# Delay line layout: control cells moved by a resize

The load-path repairs widened the control clock buffer's `xckn` from 4 to 6 um, which the script draws as four fingers instead of three. The last gate's cell grew by 1.2 um, and every cell to its right in the multiplexer row (the pipeline register and the pin buffers) moved with it, while the register, synchronizer and retiming flops in the chain row stayed. Risers that cross the two rows then met, and `make layout` stopped at the first of them:

| Riser | Met |
|---|---|
| `fine_code1` at 149.58 um | `fine_clockb` at 149.40 um |
| `cb4` at 237.95 um | `d0` at 237.95 um |
| `cb6` at 216.41 um | `cb2` at 216.00 um |

The last gate's cell now ends at a fixed place (9.6 um into the fine slice) and grows to the left, into the free end of the multiplexer row, and `bus` runs along its track to the fine stage's input wherever the cell starts. The cells right of it keep their places whatever the clock buffers' sizes. Each row also records its cells, so a cell that grows into its neighbour stops the script with the nets at the two edges.

The next DRC run failed m3.2 (2 in KLayout, 4 in Magic) at 152.28 um. The trunk of `lb2` from its line driver to the unit row was only 595 nm long, so the 300 nm trunk left a 265 nm notch between its two 330 nm via2 pads. A trunk shorter than 630 nm is now as tall as the pads. The layout is then DRC clean in both decks, and LVS matches 904 devices and 443 nets.
