* Bias branches of ideal sources, for checking the ratio and compliance benches.
* ibias sinks through a 0 V sense source and a resistor, so the pin and the
* node pgate sit at rref times the reference. Each output is a current-
* controlled source from vdd of gain ratio times (1 + error) of the reference,
* with a resistor from vdd beside it, so its current rises as its pin falls.
* tests/test_bias.py gives it the cell's name and the values of every case.
.subckt standin ibias gm1l gm2la gm2lb gm1h gm2h flp fhp fout vdd vss params: rref=50meg
+ g_gm1l=0.4991 g_gm2la=0.4991 g_gm2lb=0.4991 g_gm1h=0.1640 g_gm2h=0.0807 g_flp=13.6383 g_fhp=0.3852 g_fout=8.0883
+ r_gm1l=1e18 r_gm2la=1e18 r_gm2lb=1e18 r_gm1h=1e18 r_gm2h=1e18 r_flp=1e18 r_fhp=1e18 r_fout=1e18
Vsense ibias pgate 0
Rref pgate vss {rref}
F1 vdd gm1l Vsense {g_gm1l}
F2 vdd gm2la Vsense {g_gm2la}
F3 vdd gm2lb Vsense {g_gm2lb}
F4 vdd gm1h Vsense {g_gm1h}
F5 vdd gm2h Vsense {g_gm2h}
F6 vdd flp Vsense {g_flp}
F7 vdd fhp Vsense {g_fhp}
F8 vdd fout Vsense {g_fout}
R1 vdd gm1l {r_gm1l}
R2 vdd gm2la {r_gm2la}
R3 vdd gm2lb {r_gm2lb}
R4 vdd gm1h {r_gm1h}
R5 vdd gm2h {r_gm2h}
R6 vdd flp {r_flp}
R7 vdd fhp {r_fhp}
R8 vdd fout {r_fout}
.ends standin
