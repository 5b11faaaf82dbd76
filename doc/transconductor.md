# Transconductor

gm_triplet is the linearised nfet transconductor that replaces each resistor of the band-pass. Three nfet pairs share one pfet load mirror: a balanced centre pair and two pairs whose sides differ in size by 11 to 1, in opposite directions. The size ratio offsets each of those pairs by n UT ln 11, so their tanh curves sit either side of the centre pair's and the sum stays flat over a wider input. Every device works in saturation in weak inversion, so gm follows the PTAT tail current as a plain pair's does, and the centre tail is 2/3 of each offset tail, which makes the gm curve flat to the third order. The cell is a schematic for now. Its layout comes in a later step of the plan.

The cell is described in renlet/blocks/transconductor.py (OffsetTriplet) and written to views/transconductor/gm_triplet.spice by `python -m renlet.blocks.gallery`, which `make views` runs.

## Ports

| Port | Use |
|---|---|
| inp, inn | inputs, biased at vcm (0.87 V) |
| out | output current, positive out of the cell when inp is above inn |
| bias | PTAT reference current into the cell, 4.717 nA at 27 C for 82.17 nS |
| vdd, vss | 1.8 V and ground; vss is also the body of every nfet |

gm scales with the bias current, so the same cell serves every transconductor of the band-pass at its own current. The figures below are those of the low-pass cells (82.17 nS).

## Sizes

| Devices | Kind | Unit W/L | Units |
|---|---|---|---|
| centre pair | nfet_01v8 | 2/8 | 2 a side |
| offset pairs | nfet_01v8 | 2/8 | 22 on the wide side, 2 on the narrow side |
| tails and bias reference | nfet_01v8 self-cascode | 16/1 over 8/20 | reference 3, centre tail 2, each offset tail 3 |
| load mirror | pfet_01v8 self-cascode | 40/1 over 32/10 | one each side |

A self-cascode stacks a wide device over a narrow one with their gates joined. The lower device sets the current, and the upper one holds its drain steady, so the tails copy the reference although their drains sit higher than its own. In a probe of an earlier version of the cell with plain mirrors, run outside the repository, gm moved from -1.9 % to +2.0 % over the 15 corners, and the self-cascodes brought it inside 1 %.

## Figures

From `signoff run signoff/transconductor.toml` on 2026-12-25, on the schematic, over the eleven locked corners and ss_0, sf_0, fs_0 and ff_70 at 1.62 V, with an ideal PTAT bias.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gm against 82.17 nS (its value at tt_27) | +-1 % | -0.85 % (+0.84 % at the other end) | fs_0 at 1.62 V | met |
| 3 sigma of gm, 40 mismatch samples | 1.8 % | 2.46 % | tt_27 | missed |
| least drain-source voltage, inputs at vcm +- 145 mV | 100 mV | 104.5 mV | sf_0 at 1.62 V | met |
| gm over output conductance | 100 | 121 | sf_70 | met |
| linear range (10 % fall of gm) | 72 mV | 90.5 mV | sf_0 at 1.62 V | met |
| HD3 at 104.6 mV peak | -34.5 dB | -40.2 dB | ff_0 | met |
| noise excess over 4 k T gm, 100 Hz to 2 kHz | 8.51 | 6.58 | fs_70 | met |
| supply current, bias included | 27.12 nA | 20.0 nA (17.3 nA at tt_27) | fs_70 | met |
| linear range over a plain pair of the same tail | 3.5 | 3.76 | sf_0 at 1.62 V | met (stretch) |
| gm bandwidth (3 dB) | 36 kHz | 15.4 kHz (17.2 kHz at tt_27) | sf_0 at 1.62 V | missed (stretch) |
| capacitance of one input | 0.3 pF | 0.71 pF | fs_0 at 1.62 V | missed (stretch) |

Every limit is the sizing study's except the last two stretch rows. The least drain-source voltages of the devices at sf_0 and 1.62 V, the corner that bounds the headroom, are these (inputs at vcm +- 145 mV in every combination, output at vcm).

| Device | Least Vds |
|---|---|
| centre pair, inp side (a1) | 159.1 mV |
| centre pair, inn side (a2) | 340.8 mV |
| offset pair b, wide inp side (b1) | 104.5 mV |
| offset pair b, narrow inn side (b2) | 303.7 mV |
| offset pair c, narrow inp side (c1) | 137.5 mV |
| offset pair c, wide inn side (c2) | 302.6 mV |
| tails a, b and c | 291.6 mV, 329.3 mV, 330.0 mV |
| bias reference | 366.9 mV |
| load mirror, diode and output | 702.3 mV and 750.0 mV |

The inp side of every pair hangs from the load's diode, one pfet gate voltage below vdd, and the wide device of offset pair b has the least gate voltage, so that device sets the headroom. The inputs are 2/8 units rather than the 10/2 of the sizing study, which raises their gate voltage, and the load's lower device is 32/10, whose gate voltage is lower than a narrower one's. In a trial run of the same configuration with a 16/20 lower device, that corner gave 37 mV.

## The forms that were not chosen

The split-tail form (gm_split) and the stacked form (gm_stacked) are described beside the chosen cell, with self-cascode mirrors of the same kind, and the benches run them at the same supply current (17.3 nA at tt_27). Their rows are printed as stretch rows of the same configuration.

| Figure | Split-tail | Stacked |
|---|---|---|
| gm against its value at tt_27 | -4.3 % to +3.3 % | -69 % to +31 % |
| least drain-source voltage | 99.3 mV | 0.9 mV |
| linear range | 125 mV at least | none found at fs_0 |
| HD3 at 104.6 mV peak | -28.7 dB | -33.1 dB |
| noise excess | 7.05 | 6.46 |
| gm over go | 122 | 124 |

The split-tail form loses gm stability in its degeneration device. Its gate comes from a diode-connected replica in saturation, and the kit's nfet_01v8 does not hold the ratio of a device's conductance at zero drain voltage to a saturated twin's current at the same gate voltage. In a probe of the split-tail cell run outside the repository, that ratio moved by 7 % between 0 C and 70 C, and gm moved with it. Its linear range is wide, but its HD3 at 104.6 mV misses the target by 5.8 dB. The stacked form has no room for its tail at vcm 0.87 V, as the plan found.

## Open problems

- Mismatch: 3 sigma of gm is 2.46 % against 1.8 %. The kit varies voff by 7 mV um as well as vth0 by 3.356 mV um, so a weak-inversion branch spreads about 2.3 times more than the plan assumed, and the narrow sides of the offset pairs set most of the spread. Inputs of 4/20 and a 64/20 load reached 1.41 %, at 3.5 pF of input capacitance and a 3.7 kHz bandwidth.
- Bandwidth: gm falls 3 dB at 15.4 kHz, 3.5 degrees of lag at 1.2 kHz, because the load mirror's gate area loads the diode node at a few nA. The band-pass schematic must show what that does to the corners and Q.
- Input capacitance: 0.7 pF on each input, 4 % to 9 % of the filter capacitors, and not yet counted in the sizing.

## Benches

| Bench | Figures |
|---|---|
| benches/transconductor/ac.sp | gm and its error against 82.17 nS at 10 Hz, gm over go, gm bandwidth, input capacitance at 1 kHz |
| benches/transconductor/op.sp | least drain-source voltage of every saturated device, supply current |
| benches/transconductor/lin.sp | linear range, that of a plain pair of the same tail, their ratio |
| benches/transconductor/hd3.sp | HD3 of a 200 Hz sine of 104.6 mV peak, projected over one whole period after four |
| benches/transconductor/noise.sp | output noise power from 100 Hz to 2 kHz over 4 k T gm |

Each bench holds the output at vcm through a 0 V source and feeds the bias with an ideal PTAT current. tests/test_transconductor.py runs the ac, noise, hd3 and lin benches on the stand-in cells in benches/methods, whose answers are worked by hand: two resistors and a capacitor (gm = 1/(4 R), gm over go 0.5, bandwidth 1/(pi R C), a noise excess of 2), a cubic source with a known HD3 of -30.52 dB, and a tanh whose gm falls 10 % at 65.49 mV. The headroom and the supply current are read directly from node voltages and a source current, and were not checked on a stand-in.
