* One-pole amplifier for checking the ac bench. A transconductance g drives a
* resistance r at the output, so with the bench's load capacitance C the gain
* at DC is g r, the pole lies at 1 / (2 pi r C), the gain crosses unity at
* sqrt((g r)^2 - 1) / (2 pi r C) and the phase margin there is
* 180 - atan(2 pi f r C). A load resistance joins r in parallel.
* tests/test_follower.py gives it the name and the values of every cell that a bench instantiates.
.subckt standin inp inn out bias vdd vss params: g=10u r=10meg
G1 vss out inp inn {g}
R1 out vss {r}
Rb bias vss 1meg
.ends standin
