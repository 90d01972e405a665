# Receive bits counted from the transmit side

The byte bench first took each received beat at a fixed distance behind the bits the serializers
had sent so far. When word_clk drifts with the strobe code past a 250 MHz edge, that distance
changes by a whole beat, so the bench itself would drop or repeat eight bits of every pin, which
the real deserializer never does.

Fix: the bench keeps its own count of received bits, which advances by eight at every word_clk
edge, also while the divider is held in reset. The drift of word_clk now only moves when a beat
arrives, as it does in the circuit.
