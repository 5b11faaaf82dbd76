* Band-pass whose output is not buffered, for checking the load cases of the
* load bench. An ideal copy of vin drives vout through cs and rs in series, and
* rsh and csh in parallel join vout to vcm, so the bench's load adds to them:
* with Zp the impedance of rsh, csh and the load in parallel, the gain is
* Zp / (Zp + rs + 1 / (s cs)). The load resistance moves the lower corner
* most, and the load capacitance the upper.
* tests/test_bandpass_methods.py gives it the name emg_bandpass and the values of each case.
.subckt standin vdd vss ibias vcm vin vout params: cs=100p rs=1meg rsh=10meg csh=100p
Rib ibias vss 100meg
E1 u vcm vin vcm 1
C1 u a {cs}
R1 a vout {rs}
R2 vout vcm {rsh}
C2 vout vcm {csh}
.ends standin
