* A stand-in that ngspice refuses, for checking that a bench run fails: the
* diode names a model that no file defines.
* tests/test_bandpass_methods.py gives it the name emg_bandpass.
.subckt standin vdd vss ibias vcm vin vout
Rib ibias vss 100meg
E1 vout vcm vin vcm 1
D1 vout vss nodiode
.ends standin
