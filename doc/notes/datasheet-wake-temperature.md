# Datasheet: the wake-up keeps the ZQ codes, so the driver follows temperature

The Operation section said that a wake-up after a supply or temperature move keeps the ZQ, trim and Vref codes, and no more. That is what the specification asks of the wake-up, and the driver and termination rows hold after a full training at every corner. But with the ZQ codes kept, the driver and the termination follow temperature: a slice calibrated at 25 °C and woken at 125 °C or at −40 °C has its pull-down outside 34 Ω ± 10% (codes calibrated at tt held at 125 °C and at −40 °C in schematic simulations made outside the benches), and the guide did not tell the user.

Fix: the Operation section now says so and asks for a full training after a large temperature move. The circuit and the logic are unchanged.
