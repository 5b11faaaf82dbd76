# Review table

This table follows each finding of the design review of the architecture (R1 to R9) to the change it made in the plan and to the test or run that handles it. No finding is closed yet, because the tests arrive with later steps of the plan's order of work. Each row names the step that brings its test and what that step must deliver.

| Finding | Change in the plan | Test or run | Status |
|---|---|---|---|
| R1, corners leave their windows at the cap corners | The cascade's corners are centred at about 195 Hz and 1173 Hz, gm is budgeted at +-4 % and mismatch and parasitics at +-3 %, MIM units are 10 um or more, and every process is crossed with cap low and cap high. | The sizing study (step 2) prints the section targets and the margins at cap_low and cap_high, and `make crossings` (step 12) runs them. | open, step 12 |
| R2, no headroom at vcm = 0.9 V | vcm is a sized port near 1.0 V, the inputs are nfets, and every current source must keep 4 UT at ss_0, fs_0 and 1.62 V with the inputs at vcm +- the 1 % THD peak. | The sizing study (step 2) sets vcm from the headroom budget, and the transconductor bench (step 6) prints the smallest source headroom at every corner. | open, step 6 |
| R3, noise, linearity and dynamic range budgets disagreed | Linearity is set from the filter (linear range near 0.25 V), the filter must reach -46 dB at 200 mVpp and 1 % THD at 290 mVpp or more, the capacitors are doubled to 56 pF, and noise is budgeted as 2nL times a resistor's. | The sizing study (step 2) prints the noise and dynamic range budget, the transconductor bench (step 6) measures HD3 and noise, and the band-pass schematic bench (step 7) measures dr.dr_db and thd.thd_db at every corner. | open, step 7 |
| R4, output conductance eats the midband gain | gm/go must be 100 or more at every corner, go is part of the sizing model, and the linear range is kept no larger than the filter needs. | The sizing model (step 2) carries go into gm, the gain and both corners, and the transconductor bench (step 6) prints gm/go at every corner. | open, step 6 |
| R5, PTAT bias does not hold a pfet's gm | The devices that set gm are nfets, and pfets serve only as loads and mirrors. | The transconductor bench (step 6) prints gm at all 11 corners against +-4 % of nominal. | open, step 6 |
| R6, Magic counts met4 over the MIM plate | Each top plate is reached by a narrow met4 strap over one via3 column, no other wire crosses a plate, and a one-unit array is extracted before any larger array is drawn. | Step 5 extracts a one-unit array with `signoff extract` first, and its mim bench prints mim.c_err_pct and mim.ratio_err_pct at every corner. | open, step 5 |
| R7, the centroid check would misgroup devices | Devices are grouped by declared group nets on either terminal, declared common nets are ignored, and the check fails on a missing, duplicated, wrongly sized or unassigned device and on an empty group. | Step 4 delivers the centroid check with tests for a mirrored unit, an empty group, a missing device and both orders of two unequal centroids. | open, step 4 |
| R8, CI would overrun 60 minutes on 2 cores | The 1 % THD search is seeded from the THD at 200 mVpp and confirmed by at most 3 transients, a THD transient settles for a counted 8 ms and measures 4 periods, and CI is budgeted at 90 CPU minutes. | `.ci/run` is timed under `taskset -c 0,1`, and the README states the figure. The first figure is for step 1 only, so steps 7 and 10 must repeat the timing with the band-pass benches in place and stay within 45 minutes. | open, step 10 |
| R9, three steps were larger than one issue | The work is split into one cell or one array an issue (steps 6 to 12), and `signoff run --only` and `signoff sim --corner tt_27` are used while working. | Each of steps 6 to 12 must land as one issue. Step 10 lays out the band-pass from the cells signed off at steps 8 and 9, and step 11 brings the faults and `make mc`. | open, step 12 |

Note that the gallery of step 1 handles none of these findings. Its fet_current row compares the drain current of each drawn transistor with that of the kit device of the same size at 11 corners, and it says nothing about gm under a PTAT bias.
