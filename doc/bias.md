# Bias branches

The cell `bias_branches` copies the PTAT reference on ibias into the bias pin of every transconductor and follower of the band-pass. The reference, I = I27 (T + 273.15) / 300.15 K with I27 = 10.0 nA, flows from vdd into ibias and sinks to vss through an nfet reference. One nfet branch on the same gate line copies it into a pfet master diode, and eight pfet outputs on the master's gate line source their currents from vdd into the cells' bias pins. Each cell's pin is a diode-connected nfet inside that cell.

Every device is a ladder: levels in series from the rail to the drain, each level one kit device line of identical unit fingers in parallel. A ladder carries the current of one unit at the same gate voltage divided by the sum of 1/fingers over its levels, so a ratio that is no whole unit count is set by the number of levels and their fingers. The nfet unit is 1/20 and the pfet unit 0.42/10. Both run near strong inversion (gm/I of 8.48 /V for the nfet ladders and 7.21 /V for the pfet ladders at tt_27), where the mismatch for a given gate area is lower than in weak inversion and voff no longer acts.

## Ports

| Port | Direction | Use |
|---|---|---|
| ibias | current input | the PTAT reference, fed from vdd by the testbench |
| gm1l, gm2la, gm2lb | current output | bias pins of the low-pass gm1 and of its two gm2 cells |
| gm1h, gm2h | current output | bias pins of the high-pass gm1 and gm2 |
| flp, fhp, fout | current output | bias pins of the low-pass follower, the high-pass follower and the output buffer |
| vdd | supply | 1.8 V, and the n-well of every pfet |
| vss | ground | 0 V and the substrate |

## Outputs and sizes

The design currents are those of the sizing study and are kept in one table in renlet.blocks.bias. The ratio bench repeats them, and a unit test holds the two equal, so a change of the study's currents means a change of both and a new set of ladders.

| Output | Feeds | Current at 27 C | Ratio to ibias | Ladder, rail to drain | Units |
|---|---|---|---|---|---|
| gm1l, gm2la, gm2lb | low-pass gm1 and gm2 | 4.717 nA | 0.4717 | 34 levels of 2 | 68 each |
| gm1h | high-pass gm1 | 1.630 nA | 0.1630 | 1 level of 3, 49 of 1 | 52 |
| gm2h | high-pass gm2 | 0.8152 nA | 0.08152 | 1 level of 4, 100 of 1 | 104 |
| flp | low-pass follower | 97.80 nA | 9.780 | 5 levels of 7, 1 of 10 | 45 |
| fhp | high-pass follower | 2.950 nA | 0.2950 | 1 level of 4, 54 of 2 | 112 |
| fout | output buffer | 61.97 nA | 6.197 | 9 levels of 7 | 63 |

| Device | Unit | Ladder | Current at 27 C |
|---|---|---|---|
| reference on ibias | nfet 1/20 | 24 levels of 1 | 10 nA |
| branch | nfet 1/20 | 24 levels of 1 | 10 nA |
| master diode | pfet 0.42/10 | 32 levels of 4 | 10 nA |

The gate area is 3,934 um2 (960 um2 of nfets and 2,974 um2 of pfets), against 5,000 um2 of layout that the plan gives the bias branches. The layout is not drawn yet, and with the spacing of 0.42 um strips it will probably exceed the budget, so the area row of the band-pass should be watched when it is.

The unit counts alone give ratios up to 2.1 % away from the design ratios, on purpose. Long ladders of the kit's models do not compose exactly: a unit in deep triode at a few mV of drain voltage conducts up to 3 % more than the series rule says for 147 levels, and a drain-end level with fewer fingers than the rest moves the current by about 0.5 %. The counts were therefore chosen by simulating candidate ladders on the master's gate line at tt_27 and taking the one nearest the design ratio. The offset that this corrects moved by less than 0.3 % over the 15 corners. If you change a ladder, simulate it again, because its count alone will not tell you its current.

## Choice of form

The outputs must source current into nfet diodes, so every output is a pfet, and a pfet stage cannot be left out. The shortest chain from ibias to an output is therefore four devices: the nfet reference, one nfet branch, a pfet master diode and the output. The forms weighed were these.

| Form | Devices | Gate area | Least headroom | 1 sigma of an output, continuous | binned |
|---|---|---|---|---|---|
| shared nfet line, one pfet master, strong-inversion ladders (chosen) | 11 | 3,934 um2 | 420 mV across the nfet branch at sf_0 and 1.62 V | 0.378 % to 0.445 % | 0.410 % to 0.481 % |
| the same in weak inversion, each mirror pair at 0.32 % | 11 | 24,800 um2 | 4 UT across each device | 0.450 % | 0.853 % |
| an nfet branch and a pfet diode for each output, strong inversion at 0.2 V of overdrive | 25 | 20,300 um2 | 200 mV across each device | 0.358 % to 0.443 % | 0.365 % to 0.450 % |

The figures of the chosen form are predictions from the cell's own gm/I, made by `pytest tests/test_bias.py -k predicted -s` on 2026-12-25. The other two rows were sized with the sizing study's weak and strong forms for a chain error of 0.45 % and were not built. In weak inversion a mirror pair at 10 nA needs 665 um2 a device for 0.45 % on the continuous models, and the binned models, which also vary voff by 7 mV um, put the same nfet pair at 1.10 %. Each pfet device of that form needs 1,230 um2 to 1,690 um2, and the eight outputs and the master dominate the total. A branch and a diode for each output add two devices to every output's own part of the chain, so each must be larger for the same error, with no device shared.

The chosen form costs gate voltage. The pfet master sits 1.20 V below vdd at sf_0 and 1.62 V, which leaves 420 mV across the nfet branch against the 0.24 V (2 divided by its gm/I) that it needs. The transconductor's bias pins sit at 0.21 V to 0.42 V over the 15 corners and the followers' at 0.38 V to 0.57 V, which leaves at least 0.7 V across every output.

## Mismatch

Each output's error against ibias is the chain of the reference, the branch, the master and its own ladder. In a ladder near strong inversion the drain end carries more of the error than the rail end, because the inversion charge falls along the stack, and the study's mismatch model weights each level by the charge that it drops. A ladder with its few-finger levels at the rail is therefore better matched than the same ladder reversed, which is why the trim levels of gm1h, gm2h and fhp sit at the rail.

| Output | Predicted, continuous | 40 samples, continuous | 200 samples, continuous | Predicted, binned |
|---|---|---|---|---|
| gm1l | 0.413 % | 0.416 % | 0.398 % | 0.447 % |
| gm2la | 0.413 % | 0.456 % | 0.408 % | 0.447 % |
| gm2lb | 0.413 % | 0.413 % | 0.404 % | 0.447 % |
| gm1h | 0.445 % | 0.528 % | 0.475 % | 0.481 % |
| gm2h | 0.384 % | 0.356 % | 0.368 % | 0.416 % |
| flp | 0.443 % | 0.453 % | 0.479 % | 0.479 % |
| fhp | 0.378 % | 0.409 % | 0.359 % | 0.410 % |
| fout | 0.419 % | 0.424 % | 0.415 % | 0.454 % |

The 40 samples are the sign-off row's. The 200 samples came from `signoff sim signoff/bias.toml ratio --corner tt_27 --schematic --samples 200` on 2026-12-25, outside the configuration. The binned models were not simulated for this cell, so its binned figures are predictions only.

The whole chain to a transconductor's tails also holds the cell's own reference (3 units of 16/1 over 8/20) and tails, both in weak inversion. With them, the predicted error of a low-pass cell's 2-unit centre tail is 0.73 % on the continuous models and 1.52 % on the binned models, of which the cell's own mirror alone is 0.61 % and 1.45 %. The 0.6 % of the plan for the whole chain is therefore missed by the transconductor's own mirror, not by these branches.

## Verification

`signoff run signoff/bias.toml` runs two testbenches on the schematic over the 15 corners of the transconductor, with 40 mismatch samples at tt_27. Each output is held through a 0 V source, at 0.325 V for the transconductor pins and 0.55 V for the follower pins in the ratio bench, and swept in five steps from 0.20 V to 0.45 V and from 0.2 V to 0.9 V in the compliance bench. The follower range is wider than the followers' measured 0.38 V to 0.57 V, so that a later follower with another bias diode is still covered.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ratio of each output to ibias | -1 % to +1 % | -0.528 % (fout) | ff_70 at 1.62 V |
| 1 sigma of each output, 40 samples | 0.6 % or less | 0.528 % (gm1h) | tt_27 |
| each output over its pin range against the middle | -1 % to +1 % at the 1.62 V corners | -0.118 % (flp) | ss_0 at 1.62 V |
| supply current, ibias included | 450 nA or less | 227.6 nA | fs_70 |

These figures come from `signoff run signoff/bias.toml` on 2026-12-25, in a copy of the project whose pending list held the rows that the cell needs, where it ended in SIGNOFF OPEN because the cell has no layout. Every row is met on the schematic. Extraction, DRC and LVS were not run, because there is no layout.

The two measurement methods were checked on a stand-in of ideal sources whose outputs are current-controlled copies of ibias with known errors (+0.5 %, -2 %, +1.2 % and others) and known output resistances. The ratio bench read each error within 1e-4 of a point, the supply current within 1e-5 and the branch's drain voltage exactly, and the compliance bench read the rise at the low end and the fall at the high end of a 100 GOhm and a 2 GOhm output within 0.1 % of the hand figure, each in its own sense.
