# emg_bandpass

emg_bandpass is a fourth-order band-pass from 200 Hz to 1200 Hz for surface EMG in a prosthesis. It is a unity-gain Sallen-Key low-pass followed by a unity-gain Sallen-Key high-pass, both second-order Butterworth, in the arrangement of Design of CMOS Active Filters for Low-Frequency Applications, Chapter 3.3, with a follower inside each section and an output buffer outside both loops. Every resistor of that design is replaced by a linearised transconductor built from weak-inversion nfet_01v8 devices, so the filter runs as gm-C. Each transconductor takes its bias from a MOS current branch mirrored from one PTAT reference current, which holds an nfet's gm nearly constant over process and temperature.

The sizing study ([Band-pass sizing](sizing.md)) places the Butterworth sections at 1139 Hz and 201 Hz, so the cascade's corners sit at 195.3 Hz and 1171.8 Hz and stay in their windows at both MIM corners with every other share stacked. The capacitors are 277 MIM units, 57.1 pF in all, with the low-pass drawn as 89 and 32 units so that the transconductors' own input capacitance keeps its Q at 0.7071, and the block's currents add up to 1.18 uA from 1.8 V at 27 C, the reference included. Those figures are the study's, from `python -m renlet.sizing`. The transconductor, the followers, the output buffer and the bias branches exist as schematics with their own sign-off configurations, and the block itself is not built yet.

## Ports

| Port | Kind | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | 0 V and substrate |
| ibias | current input | PTAT reference current I = I27 (T + 273.15) / 300.15 K, fed from vdd and counted in the supply current, with a target accuracy of +-2 % untrimmed |
| vcm | voltage input | signal reference at 0.82 V, on gates only |
| vin | input | signal, biased at vcm |
| vout | output | output buffer biased at vcm, outside both filter loops, rated into at most 20 pF in parallel with at least 10 MOhm to vcm |

Both corner frequencies scale with ibias. The sizing study reserves +-2 % of the corner spread for the reference, and the AC bench must run at both ends of that rating. I27 is 10 nA. vcm must lie between 0.791 V and 0.849 V, where every device of the transconductors and followers that must stay saturated keeps 100 mV with its inputs at vcm +- 170 mV at every corner and at the 1.62 V crossings, and it is set at 0.82 V. The bias trim DAC must span the capacitor spread (cap_low -12.7 %, cap_high +13.6 %) plus the reference error of +-2 %, which is a current from -14.4 % to +15.9 % of nominal, with a step no coarser than 2 %.

Every band-pass bench carries the rated load on vout. The output buffer sits outside both loops, so the load changes only the gain and never the corners. It needs 30 kHz of gain-bandwidth into 21 pF (the rated 20 pF and 1 pF of wiring), which takes gm = 2 pi x 30 kHz x 21 pF = 3.96 uS and 0.32 uA of tail current. Into the rated 10 MOhm its output resistance of 1/gm costs 0.21 dB of gain. You must not load vout beyond its rating, and an ADC input or a pad that needs more must be buffered outside the block.

## Specification

Every row holds at the eleven corners (tt at 27 C, then tt, ss, ff, sf and fs at 0 C and 70 C, all at 1.8 V). Rows marked "over 40 samples" also hold over 40 mismatch samples at tt and 27 C.

| Row | Figure | Definition | Limit |
|---|---|---|---|
| gain | ac.gain_mid_db | gain at 489.9 Hz | -1.5 dB to +1.0 dB, and over 40 samples |
| f_low | ac.f_low_hz | lower frequency where the gain is 3 dB below ac.gain_mid_db | 160 Hz to 240 Hz, and over 40 samples |
| f_high | ac.f_high_hz | upper frequency where the gain is 3 dB below ac.gain_mid_db | 960 Hz to 1440 Hz, and over 40 samples |
| thd | thd.thd_db | THD at 490 Hz with 200 mVpp at the output, over whole periods after settling | -40 dB or lower, and over 40 samples |
| dr | dr.dr_db | output rms at 1 % THD (490 Hz) over output noise from .noise, integrated 100 Hz to 2 kHz | 50 dB or more |
| idd | op.idd_ua | current from the 1.8 V source, the PTAT reference included | 5 uA or less |
| area | emg_bandpass.area_um2 | bounding box of the layout | 120,000 um2 or less |
| att_10k | ac.att_10k_db | ac.gain_mid_db minus the gain at 10 kHz | 30 dB or more (stretch) |
| psrr_1k | psrr.psrr_1k_db | gain from vin to vout over gain from vdd to vout, at 1 kHz | measured (stretch) |

None of these rows is met yet, and the pending list holds every row.
