* Follower whose inner nets sit at known levels, for checking the op bench. The
* output follows inp with an offset, d1 hangs vsg below vdd, tail sits vgs below
* inp, the bias pin is held at vref, and iq flows from vdd besides the bias
* current, so every device's drain-source voltage is known at each step.
* tests/test_follower.py gives it the name and the values of every cell that a bench instantiates.
.subckt standin inp inn out bias vdd vss params: vsg=0.8 vgs=0.5 vref=0.5 offset=0 iq=100n
B1 out vss v = v(inp) + offset
B2 d1 vss v = v(vdd) - vsg
B3 tail vss v = v(inp) - vgs
Vb bias vss {vref}
I1 vdd vss {iq}
.ends standin
