# Latch mux eye at the slow corner

The first latch mux selected its two paths with clocked inverters, and its 1 GHz eye was 0.92 UI at tt and 0.91 UI at ss, against 0.9 UI. The charge left on the node between the clock and data transistors of each clocked inverter depended on the previous bit and moved the output edge by up to 25 ps, and the output fell 35 ps later than it rose. The select is now a pair of pass gates driven from static buffers, and the output NMOS was widened to 1.5 um, which gives 0.95 UI at ss, 0.97 UI at tt and 0.98 UI at ff.
