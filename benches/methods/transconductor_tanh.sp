* Stand-in transconductor of a tanh, for checking the lin bench. The output
* current is I tanh(v / V) of the differential input v, whose incremental gm
* falls 10 % at v = atanh(sqrt(0.1)) V = 0.32745 V.
* tests/test_transconductor.py gives it the name of every cell that a bench instantiates.
.param istand=10n vstand=0.2
.subckt standin inp inn out bias vdd vss
B1 out vss i = istand * tanh(v(inp, inn) / vstand)
Rb bias vss 1meg
.ends standin
