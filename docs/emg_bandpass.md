# emg_bandpass

emg_bandpass is a fourth-order band-pass from 200 Hz to 1200 Hz for surface EMG in a prosthesis. It is a unity-gain Sallen-Key low-pass followed by a unity-gain Sallen-Key high-pass, both second-order Butterworth, with a follower at the output, in the arrangement of Design of CMOS Active Filters for Low-Frequency Applications, Chapter 3.3. Every resistor of that design is replaced by a linearised transconductor built from weak-inversion nfet_01v8 devices, so the filter runs as gm-C. Each transconductor takes its bias from a MOS current branch mirrored from one PTAT reference current, which holds an nfet's gm nearly constant over process and temperature. The sections are placed near 1144 Hz and 200 Hz, so the cascade's corners sit at about 195 Hz and 1173 Hz and stay in their windows at both MIM corners. The capacitors are 56 pF of MIM in all, and the block targets 1.5 uA from 1.8 V.

This description comes before the design. Nothing of the block is built yet.

## Ports

| Port | Kind | Use |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | 0 V and substrate |
| ibias | current input | PTAT reference current I = I27 (T + 273.15) / 300.15 K, fed from vdd and counted in the supply current, with a target accuracy of +-2 % untrimmed |
| vcm | voltage input | signal reference near 1.0 V, on gates only |
| vin | input | signal, biased at vcm |
| vout | output | follower output biased at vcm, rated into at most 20 pF in parallel with at least 10 MOhm to vcm |

Both corner frequencies scale with ibias. The required accuracy of ibias is set by the sizing study, which reserves a share of the corner spread for reference error, and the AC bench runs at both ends of that accuracy. I27 and the value of vcm also come from the sizing study. The bias trim DAC must span the capacitor spread (cap_low -12.7 %, cap_high +13.6 %) plus the reference error of +-2 %, which is a current from -14.4 % to +15.9 % of nominal, with a step no coarser than 2 %.

Every band-pass bench carries the rated load on vout, and the output follower is sized for it. The follower sits inside the high-pass loop, and too little gain-bandwidth lowers the midband gain. It needs 30 kHz of gain-bandwidth into 20 pF, which takes gm = 2 pi x 30 kHz x 20 pF = 3.77 uS, about twenty times the 0.19 uS that gives the same bandwidth into the 1 pF inside the block. You must not load vout beyond its rating, and an ADC input or a pad that needs more must be buffered outside the block.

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
