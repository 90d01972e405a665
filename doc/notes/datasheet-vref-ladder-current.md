# Datasheet: the Vref ladder current was the current at code 63

The datasheet gave the Vref ladder current as 71.6, 52.5 and 93.1 µA at tt, ss and ff, "at most 200 by design". The Vref table's deck (`newel/measure_rx.py`) steps the ladder through its 64 codes in one `.control` loop and reads `-i(vvddq)` once, after the loop, so the figure is the current at the last code, 63, one of the lightest. The ladder draws most at its middle codes: a DC sweep of the schematic ladder over every code, made outside the benches, put its current near the reset code 21 at over twice that at code 63, so "at most 200 by design" was not shown and is withdrawn.

Fix: the row is labelled as the current at code 63, and the text beside the table says that the ladder draws most at the middle codes. Reading the current at every code and reporting the heaviest would change the measurement and its test; that is not built.
