* Pad with ESD diodes

.subckt pad_esd pad vddq vss

* diode to vss
* 30 um by 2 um of n+ in p-well gives about 54 fF at 1.3 V.
xdvss vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64

* diode to vddq
* 30 um by 2 um of p+ in n-well gives about 42 fF at 1.3 V.
xdvddq pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=64

* pad metal and the route to the receiver
cwire_pad pad vss 104f
.ends
