# emg_bandpass

emg_bandpass is a fourth-order band-pass from 200 Hz to 1200 Hz for surface EMG in a prosthesis. It is a unity-gain Sallen-Key low-pass followed by a unity-gain Sallen-Key high-pass, both second-order Butterworth, in the arrangement of Design of CMOS Active Filters for Low-Frequency Applications, Chapter 3.3, with a follower inside each section and an output buffer outside both loops. Every resistor of that design is replaced by a linearised transconductor built from weak-inversion nfet_01v8 devices, so the filter runs as gm-C. Each transconductor takes its bias from a MOS current branch mirrored from one PTAT reference current, which holds an nfet's gm nearly constant over process and temperature.

The sizing study ([Band-pass sizing](sizing.md)) places the Butterworth sections at 1139 Hz and 201 Hz, so that the cascade's corners sit at 195.3 Hz and 1171.8 Hz and stay in their windows at both MIM corners with every other share stacked. The block exists as a schematic, renlet/blocks/bandpass.py, built only from the project's cells and the kit's devices, and every row of its specification is measured on it over the 11 corners and 40 mismatch samples. It has no layout yet.

## Ports

| Port | Kind | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | 0 V and substrate |
| ibias | current input | PTAT reference current I = I27 (T + 273.15) / 300.15 K with I27 = 10 nA, fed from vdd and counted in the supply current, with a target accuracy of +-2 % untrimmed |
| vcm | voltage input | signal reference at 0.82 V, on gates only |
| vin | input | signal, biased at vcm |
| vout | output | output buffer biased at vcm, outside both filter loops, rated into at most 20 pF in parallel with at least 10 MOhm to vcm |

Both corner frequencies scale with ibias. vcm must lie between 0.791 V and 0.849 V, where every device of the transconductors and followers that must stay saturated keeps 100 mV with its inputs at vcm +- 170 mV at every corner and at the 1.62 V crossings. The bias trim DAC must span the capacitor spread (cap_low -12.7 %, cap_high +13.6 %) plus the reference error of +-2 %, which is a current from -14.4 % to +15.9 % of nominal, with a step no coarser than 2 %. You must not load vout beyond its rating, and an ADC input or a pad that needs more must be buffered outside the block.

## Schematic

The low-pass drives its node x from vin through gm1, and its floating R2 is two transconductors, one driving each end. C1 runs from x to the low-pass follower's output and C2 from y to vss. The high-pass takes the low-pass output through C1 and C2 in series, with gm1 from its follower's output into x and gm2 from vcm into y. The output buffer copies the high-pass output to vout.

| Instance | Cell | inp | inn and out | Bias output | Bias at 27 C |
|---|---|---|---|---|---|
| Xgm1l | gm_triplet | vin | lp_x | gm1l | 4.991 nA |
| Xgm2la | gm_triplet | lp_x | lp_y | gm2la | 4.991 nA |
| Xgm2lb | gm_triplet | lp_y | lp_x | gm2lb | 4.991 nA |
| Xflp | follower_lp | lp_y | lp_out | flp | 136.383 nA |
| Xgm1h | gm_triplet | hp_out | hp_x | gm1h | 1.640 nA |
| Xgm2h | gm_triplet | vcm | hp_y | gm2h | 0.807 nA |
| Xfhp | follower_hp | hp_y | hp_out | fhp | 3.852 nA |
| Xfout | buffer_out | hp_out | vout | fout | 80.883 nA |
| Xbias | bias_branches | | | ibias in, eight outputs | 10 nA reference |

The capacitors are two common-centroid MIM arrays of 10 um cap_mim_m3_1 units, written in SPICE as the arrays that the layout will draw, each with its ring of dummy units on vss. Each plate that faces the substrate sits on a low-impedance net or on a net whose divider costs the least.

| Array | Capacitor | Units | Top plate | Bottom plate |
|---|---|---|---|---|
| mim_89to32_w10_l10 | low-pass C1, 18.34 pF | 89 | lp_x | lp_out |
| | low-pass C2, 6.59 pF | 32 | lp_y | vss |
| mim_78to78_w10_l10 | high-pass C1, 16.07 pF | 78 | hp_x | lp_out |
| | high-pass C2, 16.07 pF | 78 | hp_y | hp_x |

vcm, every bias current, the unit counts and the section transconductances come from renlet/sizing/bandpass_params.spice, which the sizing study writes. The description reads it in Python and every bench includes it, so none of its numbers is typed twice. `make views` writes build/bandpass/emg_bandpass.spice, which holds the subcircuit of every placed cell, and a `[[rebuilt]]` entry holds views/bandpass/emg_bandpass.spice equal to it. The block holds no ideal element.

## Testbenches

Every bench in benches/bandpass feeds ibias with an ideal PTAT current from vdd, takes vcm from an ideal source and loads vout with 20 pF in parallel with 10 MOhm to vcm. Every bench starts from a stored operating point, benches/bandpass/emg_bandpass.nodeset, which `python -m renlet.blocks.nodeset` writes from an operating point at tt_27. With it the operating point at tt_27 takes 1.3 s on one thread in place of 15 s of gmin stepping. The load mirrors' diode nets are left out of it, because at sf_0 they sit about 95 mV from their tt_27 level and, held there, stopped the operating point from converging. signoff/bandpass.toml sets gmin to 1e-15.

| Bench | Measures |
|---|---|
| ac.sp | gain at 489.9 Hz from a one-point sweep; f_low and f_high, the first rising and the first falling crossing of the level 3 dB below it, interpolated in a sweep from 100 Hz to 3 kHz at 100 points a decade; the gain at 10 kHz below the midband |
| load.sp | the same gain and corners with vout unloaded, with 20 pF alone, with 10 MOhm alone, and with ibias at 0.98 and 1.02 of its value; load_shift_pct, the largest move of either corner from the rated case over the three other load cases |
| thd.sp | THD at 490 Hz with 100 mV peak at vout, the input set from the gain at 490 Hz, after a counted 8 ms of settling, over 4 whole periods at 128 steps a period, harmonics 2 to 10 from `fourier`, with HD2 and HD3 beside it |
| dr.sp | output noise from .noise, integrated from 100 Hz to 2 kHz, and the output swing at 1 % THD from a search of at most five transients (below), and their ratio in dB |
| op.sp | the current from the 1.8 V source, the reference included |
| psrr.sp | the gain from vin over the gain from vdd, both to vout at 1 kHz |

The 1 % search starts from THD at 200 mVpp out and runs its second transient where THD would reach 1 % if it rose with the square of the amplitude, but at no more than 290 mVpp, with the gain that the first run measured. It works on the input amplitude. Until a pass and a fail bracket 1 %, each run steps along the slope of the last two, 3 % beyond it and by no more than 25 %. Once bracketed, each run bisects the bracket, and the search stops when the bracket is within 2 %. The swing at 1 % is interpolated between the bracket's two runs. A search that does not bracket 1 % prints no dr_db, so the row fails.

The step of 128 a period is set by a convergence run at tt_27 outside the configuration: THD read -39.97 dB at 64 steps, -39.82 dB at 128, -39.83 dB at 256 steps with reltol 1e-4 and at 512 steps with reltol 1e-5.

Each method is checked once on a stand-in cell with a hand-worked answer, in tests/test_bandpass_methods.py with the stand-ins in benches/methods/bandpass_*.sp. The test puts each stand-in under the name emg_bandpass in front of the bench itself.

| Method | Stand-in | By hand | Measured |
|---|---|---|---|
| gain and corners | band-pass of f0 480 Hz, Q 0.5, gain 2 | 6.01879 dB, 199.098 Hz, 1157.221 Hz, 20.3728 dB at 10 kHz | 6.01879 dB, 199.114 Hz, 1157.23 Hz, 20.3728 dB |
| no lower corner | RC low-pass at 1 kHz | no rising crossing, and f_high 1214.137 Hz, not 1000 Hz | the run fails, f_high 1214.14 Hz |
| load cases | unbuffered band-pass whose f_low moves most, and one whose f_high moves most | 12.9225 % and 21.1084 % | 12.9235 % and 21.108 % |
| ibias cases | band-pass whose gm follows ibias | 194.946 Hz and 1135.066 Hz at 0.98, 203.140 Hz and 1180.018 Hz at 1.02 | 194.957 Hz and 1135.07 Hz, 203.161 Hz and 1180.04 Hz |
| THD, HD2, HD3 | gain 2 with quadratic and cubic terms | -39.965 dB, -40.033 dB, -58.094 dB | -39.971 dB, -40.038 dB, -58.121 dB |
| integrated noise | R into C with its corner at 300 Hz, kT/C shaped | 17.0364 uV | 17.0327 uV |
| 1 % search | cubic sources with 1 % at 150, 250 and 400 mVpp; a quadratic one at 120 mVpp; a hard clip at +-150 mV (307.37 mVpp) | 150, 250, 400, 120, 307.37 mVpp | 150.11, 250.19, 400.32, 120.03, 308.46 mVpp |
| no bracket | a linear source | no dr_db | no dr_db |
| PSRR | gains of 1 from vin and 0.01 from vdd, then swapped | 40 dB and -20 dB | 40.0 dB and -20.0 dB |
| supply current | 1 MOhm across the supply and the bench's reference | 1.81 uA | 1.81 uA |

## Performance

`signoff run signoff/bandpass.toml` on 2026-12-25 ended in SIGNOFF OPEN. Every row is measured on the schematic at the 11 corners, and the rows that ask for it over 40 mismatch samples at tt_27. With the two MIM arrays extracted, the gain misses its row at every corner (What is open). Margin is the distance from the worst figure to the nearer limit.

| Row | Limit | Worst | Where | Range | Margin |
|---|---|---|---|---|---|
| gain | -1.5 dB to +1.0 dB | -1.307 dB | ss_70 | -1.307 dB to -1.241 dB | 0.19 dB |
| gain over 40 samples | -1.5 dB to +1.0 dB | -1.319 dB | sample 15 | -1.319 dB to -1.239 dB | 0.18 dB |
| f_low | 160 Hz to 240 Hz | 182.84 Hz | fs_0 | 182.84 Hz to 186.40 Hz | 14.3 % |
| f_low over 40 samples | 160 Hz to 240 Hz | 181.56 Hz | sample 34 | 181.56 Hz to 187.34 Hz | 13.5 % |
| f_high | 960 Hz to 1440 Hz | 1133.3 Hz | fs_0 | 1133.3 Hz to 1159.0 Hz | 18.1 % |
| f_high over 40 samples | 960 Hz to 1440 Hz | 1126.3 Hz | sample 34 | 1126.3 Hz to 1163.4 Hz | 17.3 % |
| thd | -40 dB or lower | -39.62 dB | fs_0 | -40.17 dB to -39.62 dB | missed by 0.38 dB |
| thd over 40 samples | -40 dB or lower | -39.29 dB | sample 15 | -40.30 dB to -39.29 dB | missed by 0.71 dB |
| dr | 50 dB or more | 55.18 dB | fs_70 | 55.18 dB to 56.37 dB | 5.2 dB |
| idd | 5 uA or less | 1.365 uA | ff_70 | 1.079 uA to 1.365 uA | 3.6 uA |
| area | 120,000 um2 or less | not measured | | | no layout |
| att_10k (stretch) | 30 dB or more | 55.70 dB | ss_0 | 55.70 dB to 60.85 dB | 25.7 dB |
| psrr_1k (stretch) | measured | 24.14 dB | sf_70 | 24.14 dB to 24.65 dB | |

The rows of the project's own, in signoff/bandpass.own.toml, hold the same windows under the other loads and at both ends of the ibias rating, and print the harmonics and the terms of the dynamic range.

| Case | gain | f_low | f_high |
|---|---|---|---|
| vout unloaded | -1.110 dB to -1.040 dB | 182.87 Hz to 186.42 Hz | 1133.6 Hz to 1159.3 Hz |
| 20 pF alone | -1.111 dB to -1.041 dB | 182.86 Hz to 186.40 Hz | 1133.3 Hz to 1158.9 Hz |
| 10 MOhm alone | -1.307 dB to -1.240 dB | 182.87 Hz to 186.41 Hz | 1133.6 Hz to 1159.3 Hz |
| ibias at 0.98 | -1.317 dB to -1.251 dB | 179.17 Hz to 182.67 Hz | 1111.9 Hz to 1136.8 Hz |
| ibias at 1.02 | -1.300 dB to -1.232 dB | 186.50 Hz to 190.11 Hz | 1154.9 Hz to 1181.3 Hz |

Across the four vout load cases the corners move by 0.0305 % to 0.0321 % over the 11 corners (load_shift), against 0.5 %, so the buffer keeps the load out of both loops. The load costs gain only: the rated 10 MOhm takes about 0.2 dB through the buffer's output resistance. At 200 mVpp HD2 reads -40.04 dB to -40.36 dB and HD3 -48.6 dB to -58.3 dB. The output noise is 104.8 uV to 123.1 uV from 100 Hz to 2 kHz, and the swing at 1 % THD 192.7 mVpp to 204.5 mVpp.

![Gain of the schematic at tt_27, fs_0 and sf_70](emg_bandpass_gain.png)

The plot is drawn by doc/emg_bandpass_gain.py from ac sweeps of the schematic at tt_27 and at fs_0 and sf_70, the corners with the lowest and the highest corner frequencies in the run above. The dotted lines are the limits of the two corners.

## Against the sizing study

The schematic's corners sit below the study's nominal 195.3 Hz and 1171.8 Hz. Runs of the ac bench at tt_27 outside the configuration on 2026-12-25 gave these figures.

| gmin | f_low | f_high | Midband gain |
|---|---|---|---|
| 1e-15, as signed off | 184.5 Hz (-5.5 %) | 1146.3 Hz (-2.2 %) | -1.277 dB |
| ngspice's default | 192.6 Hz (-1.4 %) | 1154.6 Hz (-1.5 %) | -1.353 dB |
| the study | 195.3 Hz | 1171.8 Hz | -1.52 dB |

At gmin 1e-15 the bias cell's pfet ladders, whose unit counts were set at ngspice's default, conduct less, the high-pass gm2 branch by about 4 %, and f_low follows it. At either gmin the study leaves out the followers' input capacitance and takes its cell figures at vcm 0.87 V, where gm is about 0.5 % higher. The gain comes out 0.17 dB to 0.24 dB better than the study's, whose network holds every cell at its budget of gm/go = 100 and every follower at a gain of 100 (40 dB), where the cells' own benches read 138 for the low-pass cell's gm/go and 47 dB to 53 dB for the followers at tt_27.

Over the 40 samples f_low and f_high spread by 0.90 % and 0.89 % at 1 sigma, 2.7 % at 3 sigma, against the 2.5 % share that the study's corner budget gives to mismatch and parasitics together.

## What is open

The pending list, signoff/pending, holds every item below with its figures.

- With the two MIM arrays as MimArray draws them, extracted, the gain misses -1.5 dB at every corner and over the 40 samples, with vout rated or unloaded, because the arrays' wiring and dummy ring load hp_x and hp_y to vss and the substrate.
- THD misses -40 dB at 7 of the 11 corners and in 26 of the 40 samples. HD2 sets it, gm_triplet's even-order term with one input on vcm and the other on its own output, which the study's THD budget leaves out (Distortion in the plan). The swing at 1 % THD stands near 200 mVpp, not 290 mVpp, for the same reason.
- The corners sit 5.5 % and 2.2 % below the study's at gmin 1e-15, so the margin that the study centres for the capacitor spread and the reference is spent at the low edge: by arithmetic from the fs_0 figure, cap_high with ibias 2 % low would put f_low near 158 Hz.
- Mismatch alone takes 2.7 % of the corners at 3 sigma against the 2.5 % share.
- The layout, its area, and every row on the extracted netlist.
- The ac and load benches were run once outside CI at crossings of the locked corners: ss_0, sf_0, fs_0 and ff_70 at 1.62 V, and tt_27, ss_0, fs_0, ff_70 and sf_70 with cap and res both low or both high, on the continuous models. With cap high and ibias 2 % low, f_low reads 158.50 Hz at fs_0 and 158.67 Hz at ss_0 against 160 Hz. Every other case holds on the schematic, whose figures the table gives. With the two MIM arrays extracted, the gain misses at every crossing, and f_low misses 160 Hz with cap high at ibias's value too.

| Crossing | gain | f_low | f_high | f_low, ibias at 0.98 |
|---|---|---|---|---|
| ss_0, 1.62 V | -1.320 dB | 182.91 Hz | 1133.8 Hz | 179.24 Hz |
| fs_0, 1.62 V | -1.311 dB | 182.72 Hz | 1132.1 Hz | 179.05 Hz |
| ff_70, 1.62 V | -1.354 dB | 186.17 Hz | 1156.2 Hz | 182.43 Hz |
| tt_27, cap high | -1.201 dB | 163.43 Hz | 1035.3 Hz | 160.07 Hz |
| fs_0, cap high | -1.182 dB | 161.88 Hz | 1024.5 Hz | 158.50 Hz |
| sf_70, cap low | -1.432 dB | 211.04 Hz | 1292.3 Hz | 206.98 Hz |

- The thd and dr benches and the binned models have not been run at the crossings.
