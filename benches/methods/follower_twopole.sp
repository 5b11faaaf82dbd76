* Two-pole amplifier for checking the ac bench. A first stage of gain g1 r1
* with its pole at 1 / (2 pi r1 c1) drives a second transconductance g2 into r2
* and the bench's load, so the open-loop gain is the product of two one-pole
* stages and the phase margin falls below 90 degrees by the first stage's lag.
* tests/test_follower.py gives it the name and the values of every cell that a bench instantiates.
.subckt standin inp inn out bias vdd vss params: g1=1u r1=1meg c1=4p g2=10u r2=10meg
G1 vss mid inp inn {g1}
R1 mid vss {r1}
C1 mid vss {c1}
G2 vss out mid vss {g2}
R2 out vss {r2}
Rb bias vss 1meg
.ends standin
