* Second-order band-pass of two gm-C integrators whose transconductance follows
* ibias, for checking the corners of the ac bench and the ibias cases of the
* load bench. ibias
* sinks through rib, and each transconductance is gm times the current into
* ibias over iref (from the sizing parameters), so at the reference current the
* centre lies at w0 = 2 pi f0 = gm / c with quality q, and with x = v(vin) - vcm
* the band-pass node holds H(s) x, H(s) = (s w0 / q) / (s^2 + s w0 / q + w0^2),
* of peak 1 at f0. At 0.98 and 1.02 times the reference f0 moves by the same
* factor and q stays. vout is an ideal buffer of gain k from that node to vcm,
* so the bench's load does not reach the response. A 1e15 Ohm leak gives the
* low-pass node a DC path, and the current ratio is held above 0.01 so that
* the first iteration of the operating point, at 0 V, has a transconductance.
* tests/test_bandpass_methods.py gives it the name emg_bandpass and the values of each case.
.subckt standin vdd vss ibias vcm vin vout params: gm=3n c=1p q=0.5 k=1 rib=100meg
Rib ibias vss {rib}
B1 vcm bp i = gm * max(v(ibias) / (iref * rib), 0.01) * (v(vin, vcm) / q - v(lp, vcm) - v(bp, vcm) / q)
C1 bp vcm {c}
B2 vcm lp i = gm * max(v(ibias) / (iref * rib), 0.01) * v(bp, vcm)
C2 lp vcm {c}
Rleak lp vcm 1e15
E1 vout vcm bp vcm {k}
.ends standin
