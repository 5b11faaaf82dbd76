* Stand-in transconductor with a known cubic term, for checking the hd3
* bench. The output current is g (v - a v^3) of the differential input v, so
* a sine of peak A gives HD3 = (a A^2 / 4) / (1 - 3 a A^2 / 4).
* tests/test_transconductor.py gives it the name of every cell that a bench instantiates.
.param gstand=100n astand=10
.subckt standin inp inn out bias vdd vss
B1 out vss i = gstand * (v(inp, inn) - astand * v(inp, inn) * v(inp, inn) * v(inp, inn))
Rb bias vss 1meg
.ends standin
