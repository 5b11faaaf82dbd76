* Low-pass RC with a known polynomial and a hard limit behind it, for checking
* the ac, thd and dr benches. vin reaches the node n through r, with cf from n
* to vcm, so with y = v(n) - vcm the output is vcm + min(lim, max(-lim,
* g y + a2 y^2 + a3 y^3)) from an ideal, noiseless source. A sine of peak A
* at n gives harmonics of g A + 3 a3 A^3 / 4, a2 A^2 / 2 and a3 A^3 / 4 while
* the limit is not reached. The only noise is that of r, kT / cf in all at n,
* shaped by the pole at 1 / (2 pi r cf) and carried to vout with gain g.
* tests/test_bandpass_methods.py gives it the name emg_bandpass and the values of each case.
.subckt standin vdd vss ibias vcm vin vout params: r=1meg cf=1p g=1 a2=0 a3=0 lim=10
Rib ibias vss 100meg
R1 vin n {r}
C1 n vcm {cf}
B1 vout vss v = v(vcm) + max(-lim, min(lim, g * v(n, vcm) + a2 * v(n, vcm) * v(n, vcm) + a3 * v(n, vcm) * v(n, vcm) * v(n, vcm)))
.ends standin
