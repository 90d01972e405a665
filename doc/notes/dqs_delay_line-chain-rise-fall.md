# DQS delay line: rising edges lost 1.4 ps a tap

With an NMOS gate alone balancing each mid node against the multiplexer input on the tap node, rising edges through the chain were 1.4 ps a tap slower than falling ones at ss, and rise less fall reached 34 ps at code 120. An NMOS gate with its channel tied low loads a falling node over the whole swing but a rising node only above its threshold, so it cannot match the NMOS and PMOS gates of the multiplexer input. The mid node now carries an NMOS and a PMOS gate (1.8 and 1.3 um), and rise less fall stays between 4 and 12 ps across all taps at ss and between -6 and -2 ps at ff.
