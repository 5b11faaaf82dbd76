* Known DC levels and supply current, for checking the op bench. rdd is the
* only path from vdd, ibias sinks through rib, vout follows vin with an offset
* from an ideal source, and the section nets that the bench prints are held by
* sources from vss at 100 mV to 600 mV, none of which draws from vdd.
* tests/test_bandpass_methods.py gives it the name emg_bandpass and the values of each case.
.subckt standin vdd vss ibias vcm vin vout params: rdd=1meg rib=10meg offset=0
Rdd vdd vss {rdd}
Rib ibias vss {rib}
B1 vout vss v = v(vin) + offset
Vlpx lp_x vss 0.1
Vlpy lp_y vss 0.2
Vlpo lp_out vss 0.3
Vhpx hp_x vss 0.4
Vhpy hp_y vss 0.5
Vhpo hp_out vss 0.6
.ends standin
