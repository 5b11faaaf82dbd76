* Follower with known square and cubic terms and a known offset, for checking
* the thd bench and the offset read-out of the op bench. With x = v(inp) - centre
* the output is centre + x + b x^2 + c x^3 + offset, so a sine of peak A gives
* harmonics of A + 3 c A^3 / 4, b A^2 / 2 and c A^3 / 4 and no others.
* tests/test_follower.py gives it the name and the values of every cell that a bench instantiates.
.subckt standin inp inn out bias vdd vss params: centre=0.87 b=0 c=0 offset=0
B1 out vss v = v(inp) + b * (v(inp) - centre) * (v(inp) - centre) + c * (v(inp) - centre) * (v(inp) - centre) * (v(inp) - centre) + offset
Rb bias vss 1meg
Rn inn vss 1meg
.ends standin
