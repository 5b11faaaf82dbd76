Second design review of the plan
================================

A second review of the plan raised three cases, and each of them held for the plan. The cases were found by reading the plan. No circuit was simulated for cases 2 and 3, because the parts do not exist yet, so their figures below are arithmetic on the plan's own numbers.

Case 1. Layout checks never run on the real cells
-------------------------------------------------

CI calls only ``make test`` and ``make signoff``, so the centroid and ring checks never run on the cells that are shipped. A later layout change that opens a guard ring or shifts a pair unit would therefore land green. The ``[[fault]]`` entries show only that the checks reject a patched copy, not that the real cells pass them.

Rule
   ``.ci/run`` must build every view and run ``make check-layout`` on every unpatched cell before ``make signoff``, and it must fail when any check fails.

State
   The ring check and the centroid check are not built yet (steps 3 and 4 of the plan). ``make signoff``, which ``.ci/run`` calls, already rebuilds every view from source. The pending list holds the row.

Case 2. The corner budget leaves nothing for the reference current
------------------------------------------------------------------

Both corner frequencies scale with ibias, and the spread budget spends the whole window. At cap_high (+13.6 %) with gm 4 % low and mismatch and parasitics 3 % low, the upper corner is 1173 / 1.136 x 0.96 x 0.97 = 961.5 Hz against the 960 Hz limit, and the lower corner is 195 / 1.136 x 0.96 x 0.97 = 159.8 Hz against 160 Hz. A reference 5 % low moves the upper corner to 913.5 Hz while every bench stays green, because every bench feeds an exact PTAT current. Even a reference 2 % low gives 942.3 Hz, so the reserve for the reference must come out of the other shares, which leaves about 5.1 % for gm, mismatch and parasitics together (960 / 1032.6 / 0.98 = 0.949).

Rule
   The ibias port states its accuracy, and the sizing study reserves the reference error in the spread budget. The AC bench runs at both ends of the stated ibias accuracy. The bias trim DAC has a range and a step tied to the capacitor spread and the reference error. The description of emg_bandpass, Ports, sets the target at +-2 % untrimmed, which gives a trim span of -14.4 % to +15.9 % of nominal current with a step no coarser than 2 %.

State
   Not built yet. The sizing study is step 2, the band-pass benches are step 7, and the bias trim DAC belongs to the later work of step 13 and on. The pending list holds the rows.

Case 3. The load on vout is never defined
-----------------------------------------

The plan gives no load for vout, so the output follower can be signed off unloaded. Inside the block vout drives about 1 pF, where a follower of gm = 0.19 uS has 30.2 kHz of gain-bandwidth. Into a 20 pF ADC input or pad the same follower has 1.51 kHz (1.44 kHz with the 1 pF inside the block added), and because it sits inside the high-pass loop the case puts the midband gain near -2.1 dB against the -1.5 dB limit. That gain figure was not simulated here.

Rule
   vout states a maximum capacitive load and a minimum resistive load, every band-pass bench carries that load, and the output follower is sized for it. The description of emg_bandpass, Ports, rates vout into 20 pF in parallel with 10 MOhm to vcm. A gain-bandwidth of 30 kHz into 20 pF needs gm = 2 pi x 30 kHz x 20 pF = 3.77 uS.

State
   Not built yet. The output follower and the band-pass benches are step 7 of the plan. The pending list holds the rows.
