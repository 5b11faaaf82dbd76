# Bias branches

The cell `bias_branches` copies the PTAT reference on ibias into the bias pin of every transconductor and follower of the band-pass. The reference, I = I27 (T + 273.15) / 300.15 K with I27 = 10.0 nA, flows from vdd into ibias and sinks to vss through an nfet reference. One nfet branch on the same gate line copies it into a pfet master diode, and eight pfet outputs on the master's gate line source their currents from vdd into the cells' bias pins. Each cell's pin is a diode-connected nfet inside that cell.

Every device is a ladder of levels in series from the rail to the drain, and each level is one kit device line of identical unit fingers in parallel. A ladder carries the current of one unit at the same gate voltage divided by the sum of 1/fingers over its levels, so a ratio that is no whole unit count is set by the number of levels and their fingers. The nfet unit is 1.5/20 and the pfet unit 0.42/10. Both run near strong inversion (gm/I of 10.59 /V for the nfet ladders and 5.43 /V for the pfet ladders at tt_27), where the mismatch for a given gate area is lower than in weak inversion and voff no longer acts.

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

The design currents are those of the Band-pass sizing study, section Bias currents, and are kept in one table in renlet.blocks.bias. The ratio bench repeats them, and a unit test holds the two equal. When the study's currents change, change both and tune the ladders again.

| Output | Feeds | Current at 27 C | Ratio to ibias | Ladder, rail to drain | Units |
|---|---|---|---|---|---|
| gm1l, gm2la, gm2lb | low-pass gm1 and gm2 | 4.991 nA | 0.4991 | 32 levels of 1 | 32 each |
| gm1h | high-pass gm1 | 1.640 nA | 0.1640 | 2 levels of 3, 98 of 1 | 104 |
| gm2h | high-pass gm2 | 0.807 nA | 0.0807 | 1 level of 2, 207 of 1 | 209 |
| flp | low-pass follower | 136.383 nA | 13.6383 | 3 levels of 5, 4 of 7 | 43 |
| fhp | high-pass follower | 3.852 nA | 0.3852 | 1 level of 2, 41 of 1 | 43 |
| fout | output buffer | 80.883 nA | 8.0883 | 1 level of 7, 1 of 3, 6 of 4 | 34 |

| Device | Unit | Ladder | Current at 27 C |
|---|---|---|---|
| reference on ibias | nfet 1.5/20 | 22 levels of 1 | 10 nA |
| branch | nfet 1.5/20 | 22 levels of 1 | 10 nA |
| master diode | pfet 0.42/10 | 32 levels of 2 | 10 nA |

The unit counts alone give ratios up to 4.5 % away from the design ratios, on purpose. The counts were chosen at ngspice's default gmin, whose 1 pS across every junction makes the long ladders conduct more than the series rule says (gm2h 4.7 % more, gm1h 1.1 %). At gmin 1e-15, as the band-pass is signed off, they nearly follow the series rule, so gm2h sits about 4 % below its ratio. If you change a ladder, simulate it again, because its count alone will not tell you its current.

## Unit sizes and area

Every pfet on the master's gate line is drawn from one unit, and both nfet ladders from another. A ladder of a different width does not track the master over the corners. The master's copy in 1/20 units (19 levels, the same W/L) moved by +19.4 % from tt_27 to ss_70, against +0.006 % for a copy in the cell's own unit, from `pytest tests/test_bias.py -k width -s` on 2026-12-25. The pfet unit is 10 um long rather than 20 um, because the kit's ss models give the 0.42/20 pfet a negative pclm, which ngspice's own model check rejects.

A wider pfet unit does not make the cell smaller. The low-current ladders already use one finger a level, so at the same gate voltage a wider unit needs proportionally more levels for gm2h and gm1h, and those two ladders hold 313 of the 593 pfet units. A 0.8 nA copy at the master's inversion needs about 2.1 mm of 0.42 um channel, and each 0.42/10 finger draws 31.0 um2 for its 4.2 um2 of gate, most of it strap, contacts and body tie.

| Figure | Value |
|---|---|
| gate area | 3,811 um2 (1,320 um2 of nfets, 2,491 um2 of pfets) |
| area forecast of the Band-pass sizing study, section Area forecast | 31,705 um2 |
| the same forecast for the ladders tuned to the study's earlier currents | 36,525 um2 |
| the plan's budget for the bias branches | 5,000 um2 |

The forecasts come from `.venv/bin/python -c "from renlet.sizing import area; from renlet.blocks.bias import BiasBranches; print(area.cell_area(BiasBranches()).total)"` on 2026-12-25. The cell misses the plan's budget by more than six times, and no choice of unit width or ladder meets it at 0.6 % a branch in this form. The layout is not drawn yet, so watch the band-pass area row when it is.

## Choice of form

The outputs must source current into nfet diodes, so every output is a pfet, and a pfet stage cannot be left out. The shortest chain from ibias to an output is therefore four devices, the nfet reference, one nfet branch, a pfet master diode and the output. Three forms were weighed. The chosen one shares one nfet line and one pfet master, all near strong inversion. The same form in weak inversion needs more gate area for the same error on the continuous models, and on the binned models, which also vary voff, a weak-inversion branch sized for 0.6 % errs by 1.46 % (Band-pass sizing, section Bias branches on both model sets). An nfet branch and a pfet diode for each output add two devices to every output's own part of the chain, so each must be larger for the same error, with no device shared.

The chosen form costs gate voltage. The pfet master sits 1.30 V below vdd at sf_0 and 1.62 V, which leaves 319 mV across the nfet branch against the 0.19 V (2 divided by its gm/I) that it needs. The benches hold the outputs at up to 0.9 V, which leaves at least 0.72 V across every output against the 0.37 V that the pfet ladders need.

## Mismatch

Each output's error against ibias is the chain of the reference, the branch, the master and its own ladder. In a ladder near strong inversion the drain end carries more of the error than the rail end, because the inversion charge falls along the stack, and the study's mismatch model weights each level by the charge that it drops. A ladder with its few-finger levels at the rail is therefore better matched than the same ladder reversed, which is why the 5-finger levels of flp sit at the rail. The trim levels of the other outputs carry more fingers than the rest and drop little of the charge, so where they sit hardly changes the error.

| Output | Predicted, continuous | 40 samples, continuous | 200 samples, continuous | Predicted, binned |
|---|---|---|---|---|
| gm1l | 0.443 % | 0.478 % | 0.451 % | 0.505 % |
| gm2la | 0.443 % | 0.490 % | 0.478 % | 0.505 % |
| gm2lb | 0.443 % | 0.378 % | 0.436 % | 0.505 % |
| gm1h | 0.364 % | 0.367 % | 0.355 % | 0.425 % |
| gm2h | 0.342 % | 0.356 % | 0.353 % | 0.402 % |
| flp | 0.404 % | 0.368 % | 0.419 % | 0.465 % |
| fhp | 0.418 % | 0.404 % | 0.434 % | 0.480 % |
| fout | 0.445 % | 0.375 % | 0.448 % | 0.507 % |

The predictions come from the cell's own gm/I, made by `pytest tests/test_bias.py -k predicted -s` on 2026-12-25. The 40 samples are the sign-off row's. The 200 samples came from `signoff sim signoff/bias.toml ratio --corner tt_27 --schematic --samples 200` on 2026-12-25, outside the configuration. The binned models were not simulated for this cell, so its binned figures are predictions only.

The whole chain to a transconductor's tails also holds the cell's own reference (3 units of 16/1 over 8/20) and tails, both in weak inversion. With them, the predicted error of a low-pass cell's 2-unit centre tail is 0.75 % on the continuous models and 1.53 % on the binned models, of which the cell's own mirror alone is 0.60 % and 1.44 %. The 0.6 % of the plan for the whole chain is therefore missed by the transconductor's own mirror, not by these branches.

## Verification

`signoff run signoff/bias.toml` runs two testbenches on the schematic over the 15 corners of the transconductor, with 40 mismatch samples at tt_27. Each output is held through a 0 V source, at 0.325 V for the transconductor pins and 0.55 V for the follower pins in the ratio bench, and swept in five steps from 0.20 V to 0.45 V and from 0.2 V to 0.9 V in the compliance bench. The follower range is wider than the followers' measured 0.38 V to 0.57 V, so that a later follower with another bias diode is still covered.

| Row | Limit | Worst | Where |
|---|---|---|---|
| ratio of each output to ibias | -1 % to +1 % | +0.483 % (flp) | ff_0 |
| 1 sigma of each output, 40 samples | 0.6 % or less | 0.490 % (gm2la) | tt_27 |
| each output over its pin range against the middle | -1 % to +1 % at the 1.62 V corners | -0.094 % (fout) | ss_0 at 1.62 V |
| supply current, ibias included | 310.4 nA or less, the sizing study's share | 296.7 nA | ff_70 |

| Output | Ratio at tt_27 | Ratio over the 15 corners |
|---|---|---|
| gm1l, gm2la, gm2lb | +0.126 % | -0.049 % to +0.161 % |
| gm1h | +0.006 % | -0.163 % to +0.017 % |
| gm2h | +0.073 % | -0.234 % to +0.319 % |
| flp | +0.394 % | +0.125 % to +0.483 % |
| fhp | +0.135 % | -0.043 % to +0.174 % |
| fout | +0.295 % | +0.041 % to +0.374 % |

These figures come from `signoff run signoff/bias.toml` on 2026-12-25, where it ended in SIGNOFF OPEN because the cell has no layout. Every row is met on the schematic at ngspice's default gmin. At gmin 1e-15 the ratio row fails for gm2h at every corner and for gm1h at ss_0 and sf_0 at 1.62 V. The supply current rose with the followers' currents. Its limit is now the share that the sizing study gives the bias cell, 310.4 nA (the reference, the master branch and every bias pin at 70 C with 5 %), which the run's 296.7 nA at ff_70 meets. Extraction, DRC and LVS were not run, because there is no layout.

The two measurement methods were checked on a stand-in of ideal sources whose outputs are current-controlled copies of ibias with known errors (+0.5 %, -2 %, +1.2 % and others) and known output resistances. The ratio bench read each error within 1e-4 of a point, the supply current within 1e-5 and the branch's drain voltage exactly, and the compliance bench read the rise at the low end and the fall at the high end of a 100 GOhm and a 2 GOhm output within 0.1 % of the hand figure, each in its own sense.
