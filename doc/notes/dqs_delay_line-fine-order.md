# DQS delay line: fine code applied a cycle before the tap

The strobe-domain register was clocked from the output, and with the register, the decoder and the slow first multiplexer it settled about 700 ps after the falling output edge. The select flops, which sample when the taps fall, took the new code a cycle after the fine flops, so for one cycle the old tap ran with the new fine code and one rising edge came out 120 ps early. The synchronizer is now clocked from the multiplexer output, the register and decoder were widened, and the fine flops stay on the falling output, so the fine code and the tap change in the same low phase.
