* Stand-in transconductor with known square and cubic terms, for checking the
* hd bench. The output current is g (v + b v^2 - a v^3) of the differential
* input v, so a sine of peak A gives HD2 = (b A / 2) / (1 - 3 a A^2 / 4) and
* HD3 = (a A^2 / 4) / (1 - 3 a A^2 / 4).
* tests/test_transconductor.py gives it the name of every cell that a bench instantiates.
.param gstand=100n bstand=0.4 astand=10
.subckt standin inp inn out bias vdd vss
B1 out vss i = gstand * (v(inp, inn) + bstand * v(inp, inn) * v(inp, inn) - astand * v(inp, inn) * v(inp, inn) * v(inp, inn))
Rb bias vss 1meg
.ends standin
