* Ideal gains from vin and from vdd, for checking the psrr bench. The output
* is vcm + gin (v(vin) - vcm) + gdd (v(vdd) - supply) from an ideal source, so
* the ratio of the two gains at any frequency is gin / gdd. It has none of the
* block's inner nets.
* tests/test_bandpass_methods.py gives it the name emg_bandpass and the values of each case.
.subckt standin vdd vss ibias vcm vin vout params: gin=1 gdd=0.01 supply=1.8
Rib ibias vss 100meg
B1 vout vss v = v(vcm) + gin * v(vin, vcm) + gdd * (v(vdd) - supply)
.ends standin
