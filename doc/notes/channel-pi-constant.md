# Channel ladder without pi

The skin and dielectric branch values were first written with `pi`, which ngspice 45 does not know in parameter expressions, so the deck stopped with undefined parameters. The deck now defines its own `two_pi` parameter.
