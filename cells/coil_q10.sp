* Lumped peaking coil for the ON/OFF driver (not a PDK device)
.subckt coil_q10 A B VSS
* 1 nH spiral, about 80 um across in TopMetal2
L1 A mid 1n
* series loss for Q = 10 at 30 GHz, the centre of the driver's bump spectrum
R1 mid B 18.8
* oxide capacitance to substrate, split over both ends
C1 A VSS 3f
C2 B VSS 3f
.ends coil_q10
