* Stand-in transconductor of resistors and one capacitor, for checking the
* ac and noise benches. From inp, R runs to a node m with C to ground, and a
* second R runs on to out, so with the benches' drive of half a volt on each
* input, gm = 1 / (4 R) and go = 1 / (2 R) at low frequency, gm falls 3 dB at
* 1 / (pi R C), and the output noise current is that of 2 R into a short.
* tests/test_transconductor.py gives it the name of every cell that a bench instantiates.
.param rstand=10meg cstand=1p
.subckt standin inp inn out bias vdd vss
R1 inp m {rstand}
C1 m vss {cstand}
R2 m out {rstand}
Rb bias vss 1meg
.ends standin
