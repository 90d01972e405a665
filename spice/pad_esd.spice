* Pad with ESD diodes

.subckt pad_esd pad vddq vss

* diode to vss
* The kit's ESD variant scales the junction by 1.54 and carries its 1.1 ohm body outside it.
* 39 um^2 of n+ in p-well then gives about 54 fF at 1.3 V, as 60 um^2 of the plain diode did.
xdvss vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=39 perim=64

* diode to vddq
* 39 um^2 of p+ in n-well in the ESD variant gives about 42 fF at 1.3 V.
xdvddq pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=39 perim=64

* pad metal and the route to the receiver
cwire_pad pad vss 104f
.ends
