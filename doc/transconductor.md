# Transconductor

gm_triplet is the linearised nfet transconductor that replaces each resistor of the band-pass. Three nfet pairs share one pfet load mirror: a balanced centre pair and two pairs whose sides differ in size by 11 to 1, in opposite directions. The size ratio offsets each of those pairs by n UT ln 11, so their tanh curves sit either side of the centre pair's and the sum stays flat over a wider input. Every device works in saturation in weak inversion, so gm follows the PTAT tail current as a plain pair's does, and the centre tail is 2/3 of each offset tail, which makes the gm curve flat to the third order. The cell is a schematic for now. Its layout comes in a later step of the plan.

The cell is described in renlet/blocks/transconductor.py (OffsetTriplet) and written to views/transconductor/gm_triplet.spice by `python -m renlet.blocks.gallery`, which `make views` runs.

## Ports

| Port | Use |
|---|---|
| inp, inn | inputs, biased at vcm (0.82 V in the benches) |
| out | output current, positive out of the cell when inp is above inn |
| bias | PTAT reference current into the cell (see the currents below) |
| vdd, vss | 1.8 V and ground (vss is also the body of every nfet) |

gm scales with the bias current, so the same cell serves every transconductor of the band-pass at its own current. The benches run it at all three, with the currents and vcm of the sizing study.

| Cell of the band-pass | Bias at 27 C | Sizing study's gm | gm at tt_27 | Figure suffix |
|---|---|---|---|---|
| low-pass gm1 and both gm2 | 4.991 nA | 86.83 nS | 86.433 nS | none |
| high-pass gm1 | 1.640 nA | 29.31 nS | 29.16 nS | _h1 |
| high-pass gm2 | 0.807 nA | 14.65 nS | 14.582 nS | _h2 |

Note that the cell gives about 0.5 % less gm than the sizing study's targets at every current. The study takes the cell's gm against its current from a table of points that was measured at vcm 0.87 V, and the benches run at 0.82 V. Each gm row is therefore held against the cell's own gm at tt_27 at its current, which the ac bench keeps. gm does not scale exactly with the current either, because the input devices sit deeper in weak inversion at the lower currents, where gm/I is larger.

## Sizes

| Devices | Kind | Unit W/L | Units |
|---|---|---|---|
| centre pair | nfet_01v8 | 2/8 | 2 a side |
| offset pairs | nfet_01v8 | 2/8 | 22 on the wide side, 2 on the narrow side |
| tails and bias reference | nfet_01v8 self-cascode | 16/1 over 8/20 | reference 3, centre tail 2, each offset tail 3 |
| load mirror | pfet_01v8 self-cascode | 40/1 over 32/10 | one each side |

A self-cascode stacks a wide device over a narrow one with their gates joined. The lower device sets the current, and the upper one holds its drain steady, so the tails copy the reference although their drains sit higher than its own. In a probe of an earlier version of the cell with plain mirrors, run outside the repository, gm moved from -1.9 % to +2.0 % over the 15 corners, and the self-cascodes brought it inside 1 %.

## Figures

The figures below are from `signoff run signoff/transconductor.toml` on 2026-12-25, on the schematic, over the eleven locked corners and ss_0, sf_0, fs_0 and ff_70 at 1.62 V, with an ideal PTAT bias and vcm at 0.82 V. The run ended in SIGNOFF OPEN. The cell has no layout yet, so every row is held on the schematic only. Each entry is the worst value over the 15 corners, with the corner where it occurs.

| Row | Limit | 4.991 nA | 1.640 nA (_h1) | 0.807 nA (_h2) |
|---|---|---|---|---|
| gm against its value at tt_27 | +-1 % | -0.89 % (fs_0 at 1.62 V) and +0.87 % (sf_70) | -0.84 % (fs_0 at 1.62 V) and +0.87 % (sf_70) | -0.86 % (fs_0 at 1.62 V) and +0.90 % (sf_70) |
| least drain-source voltage, inputs at vcm +- 170 mV | 100 mV | 123.5 mV (sf_0 at 1.62 V) | 151.2 mV (sf_0 at 1.62 V) | 142.7 mV (sf_70) |
| gm over output conductance | 100 | 125 (sf_70) | 112 (sf_70) | 99.2 (sf_70), missed |
| linear range (10 % fall of gm) | 72 mV | 91.4 mV (sf_0 at 1.62 V) | 89.4 mV (ff_0) | 88.4 mV (ff_0) |
| HD3 at 104.6 mV peak | -34.5 dB | -40.5 dB (ff_0) | -38.2 dB (sf_0 at 1.62 V) | -36.3 dB (sf_0 at 1.62 V) |
| noise excess over 4 k T gm, 100 Hz to 2 kHz | 8.51 | 6.58 (fs_70) | 6.79 (fs_70) | 6.66 (fs_70) |
| gm bandwidth (3 dB), stretch | 36 kHz | 16.2 kHz (sf_0 at 1.62 V), missed | 6.64 kHz (sf_0 at 1.62 V), missed | 3.80 kHz (sf_0 at 1.62 V), missed |
| capacitance of one input at 1 kHz, stretch | 0.3 pF | 0.72 pF (fs_0 at 1.62 V), missed | 0.69 pF (fs_0 at 1.62 V), missed | 0.68 pF (fs_0 at 1.62 V), missed |

The low-pass current has three more rows.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| mean plus and minus 3 sigma of gm, 40 mismatch samples | +-1.8 % | -2.62 % and +2.44 % | tt_27 | missed |
| supply current, bias included | 27.12 nA | 21.2 nA (18.5 nA at tt_27) | ff_70 | met |
| linear range over a plain pair of the same tail (stretch) | 3.5 | 3.775 | sf_0 at 1.62 V | met |

At tt_27 the high-pass cells draw 6.14 nA and 3.07 nA, bias included. Every limit is the sizing study's except the two stretch rows of bandwidth and input capacitance. The locked configuration holds the low-pass rows, and the project's own limits file holds the same rows for the two high-pass currents.

The sizing study needs the bandwidth and the input capacitance at each current for its network. The points below are those of this run at vcm 0.82 V.

| Bias at 27 C | gm at tt_27 | gm bandwidth at tt_27 | Least gm bandwidth | Input capacitance at tt_27 | Largest input capacitance |
|---|---|---|---|---|---|
| 4.991 nA | 86.433 nS | 18.0 kHz | 16.2 kHz at sf_0 and 1.62 V | 0.701 pF | 0.717 pF at fs_0 and 1.62 V |
| 1.640 nA | 29.16 nS | 7.51 kHz | 6.64 kHz at sf_0 and 1.62 V | 0.676 pF | 0.691 pF at fs_0 and 1.62 V |
| 0.807 nA | 14.582 nS | 4.29 kHz | 3.80 kHz at sf_0 and 1.62 V | 0.663 pF | 0.676 pF at fs_0 and 1.62 V |

The load mirror's pole falls with the current, but more slowly than the current does, so the high-pass cells are faster than a scaling in proportion (5.9 kHz and 2.9 kHz at tt_27) would give.

### Headroom

The headroom row takes each input to vcm +- 170 mV in all four combinations, with the output at vcm. Every cell meets it at vcm 0.82 V. The low-pass cell keeps the least, 123.5 mV at sf_0 and 1.62 V, on the wide device of offset pair b. The least drain-source voltages at that corner are these, from the op bench's log of the same run.

| Device | 4.991 nA | 1.640 nA | 0.807 nA |
|---|---|---|---|
| centre pair, inp side (a1) | 178.3 mV | 204.5 mV | 219.3 mV |
| centre pair, inn side (a2) | 313.2 mV | 282.6 mV | 263.5 mV |
| offset pair b, wide inp side (b1) | 123.5 mV | 151.2 mV | 166.8 mV |
| offset pair b, narrow inn side (b2) | 275.8 mV | 246.0 mV | 227.4 mV |
| offset pair c, narrow inp side (c1) | 156.8 mV | 182.2 mV | 195.4 mV |
| offset pair c, wide inn side (c2) | 275.0 mV | 245.6 mV | 227.2 mV |
| tail a | 229.2 mV | 260.0 mV | 279.2 mV |
| tails b and c | 267.1 mV and 267.5 mV | 297.1 mV and 297.3 mV | 315.8 mV and 316.0 mV |
| bias reference | 368.9 mV | 329.9 mV | 305.5 mV |
| load mirror, diode and output | 696.5 mV and 800.0 mV | 695.2 mV and 800.0 mV | 694.9 mV and 800.0 mV |

The inp side of every pair hangs from the load's diode, one pfet gate voltage below vdd, and the wide device of offset pair b has the least gate voltage, so that device sets the headroom at the low supply. The load's lower device is 32/10, whose gate voltage is lower than a narrower one's. The cells at the high-pass currents keep more there, because the load's diode drops less at their currents. At 70 C the nfet gate voltages are lower, and lower still at a lower current, so the sources of the pairs rise towards the output, which sits at vcm. The high-pass gm2 cell therefore keeps its least at sf_70, 142.7 mV on b2, the narrow inn device of offset pair b.

### The vcm window

vcm is the centre of the window that is common to gm_triplet at its three currents and to the three followers over the 15 corners. The sizing study finds it with its window probe (renlet/sizing/window.py), which sweeps vcm at each corner and finds where every device of each cell's `saturated()` list keeps 100 mV with the inputs at vcm +- 170 mV (gm_triplet in the same four cases as the op bench, each follower in its follower connection). Band-pass sizing gives each cell's window in its section "vcm from the cells' own windows". In the study's run of 2026-12-25 that set the currents and vcm, the common window runs from 791.5 mV, set by the low-pass follower's tail at fs_0 and 1.62 V, to 848.9 mV, set by b1 of gm_triplet at the low-pass current at sf_0 and 1.62 V. vcm of 0.82 V therefore leaves 28.5 mV to the lower edge and 28.9 mV to the upper one. gm_triplet's own window at the low-pass current runs from 717.8 mV (tail a at fs_0 and 1.62 V) to that upper edge, and it is wider at the high-pass currents.

tests/test_sizing_window.py checks the probe against the op bench at the low-pass current, at tt_27 and at sf_0 and 1.62 V. The op bench run 2 mV inside each edge must keep 100 mV, and 2 mV outside it must fall short on the device that the probe names.

## The forms that were not chosen

The split-tail form (gm_split) and the stacked form (gm_stacked) are described beside the chosen cell, with self-cascode mirrors of the same kind. The benches bias them with fixed currents, which were set to match the chosen cell's supply current at the earlier operating point. Their rows are stretch rows in the project's own limits file. Their headroom is taken at the same swing of 170 mV, and each is held against its own gm at tt_27.

| Figure | Split-tail | Stacked |
|---|---|---|
| gm at tt_27 | 56.305 nS | 44.931 nS |
| supply current at tt_27, bias included | 17.4 nA | 11.1 nA |
| gm against its value at tt_27 | -4.31 % to +3.19 % | -76.7 % to +79.2 % |
| least drain-source voltage | 119.8 mV | 0.33 mV |
| linear range | 124 mV at least | none found at tt_0, ss_0 and fs_0 |
| HD3 at 104.6 mV peak | -28.9 dB | -33.6 dB |
| noise excess | 7.01 | 6.46 |
| gm over go | 121 | 123 |

The split-tail form loses gm stability in its degeneration device. Its gate comes from a diode-connected replica in saturation, and the kit's nfet_01v8 does not hold the ratio of a device's conductance at zero drain voltage to a saturated twin's current at the same gate voltage. In a probe of the split-tail cell run outside the repository, that ratio moved by 7 % between 0 C and 70 C, and gm moved with it. Its linear range is wide and its headroom now meets 100 mV, but its HD3 at 104.6 mV misses the target by 5.6 dB. The stacked form has no room for its tail. At vcm 0.82 V the tail keeps from 0.33 mV to 21.9 mV over the corners, so it cannot carry the current that its bias sets, and the form's gm at tt_27 fell to 44.931 nS.

## Open problems

- gm over go at 0.807 nA is 99.2 at sf_70, against 100. Every other corner gives 100.8 or more. The output conductance does not fall in proportion to the current, and ngspice's default gmin of 1 pS across each junction, which each device line multiplies by its m (22 pS on c2 alone), adds to it. A copy of the run's ac deck at sf_70 with gmin at 1e-15 S, run outside the configuration, read 121. The benches keep the simulator's default, so the row stands as missed.
- The mean plus and minus 3 sigma of gm over 40 samples at tt_27 is -2.62 % and +2.44 %, against +-1.8 %. These are the continuous models that signoff runs, where mismatch moves only the threshold. The narrow sides of the offset pairs set most of the spread. The kit's binned models also vary voff, toxe and nfactor, and an earlier probe of the cell on them, run outside the configuration, gave 4.80 % (200 samples, seed 9001). Only the low-pass current is run over mismatch samples.
- gm falls 3 dB at 16.2 kHz, 6.64 kHz and 3.80 kHz at the three currents, because the load mirror's gate area loads the diode node at a few nA. The sizing study counts the pole in its network (Band-pass sizing, "What the transconductor costs the band-pass"), and the band-pass schematic must show what it does to the corners and Q.
- Each input carries 0.65 pF to 0.72 pF over the corners and currents, against the stretch limit of 0.3 pF. The sizing study counts it in the same network.

## Benches

| Bench | Figures |
|---|---|
| benches/transconductor/ac.sp | gm and its error against its value at tt_27 at 10 Hz, gm over go, gm bandwidth, input capacitance at 1 kHz |
| benches/transconductor/op.sp | least drain-source voltage of every saturated device with the inputs at vcm +- 170 mV, supply current |
| benches/transconductor/lin.sp | linear range, and at the low-pass current that of a plain pair of the same tail and their ratio |
| benches/transconductor/hd3.sp | HD3 of a 200 Hz sine of 104.6 mV peak, projected over one whole period after four |
| benches/transconductor/noise.sp | output noise power from 100 Hz to 2 kHz over 4 k T gm |

Every bench runs the chosen cell at the three currents, which are set in one .param line at its top, and prints the high-pass figures under the suffixes _h1 and _h2. Each bench holds the output at vcm through a 0 V source and feeds the bias with an ideal PTAT current. tests/test_transconductor.py runs the ac, noise, hd3 and lin benches on the stand-in cells in benches/methods, whose answers are worked by hand: two resistors and a capacitor (gm = 1/(4 R), gm over go 0.5, bandwidth 1/(pi R C), a noise excess of 2), a cubic source with a known HD3 of -30.52 dB, and a tanh whose gm falls 10 % at 65.49 mV. Every copy of the cell in a bench must give the same answer there. The headroom and the supply current are read directly from node voltages and a source current, and were not checked on a stand-in. The test does check that `saturated()` of each form lists exactly the devices and nets that the op bench reads, and the window probe's agreement with the op bench (above) checks the bench's headroom against a second simulation.
