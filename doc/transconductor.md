# Transconductor

gm_triplet is the linearised nfet transconductor that replaces each resistor of the band-pass. Three nfet pairs share one pfet load mirror: a balanced centre pair and two pairs whose sides differ in size by 11 to 1, in opposite directions. The size ratio offsets each of those pairs by n UT ln 11, so their tanh curves sit either side of the centre pair's and the sum stays flat over a wider input. Every device works in saturation in weak inversion, so gm follows the PTAT tail current as a plain pair's does, and the centre tail is 2/3 of each offset tail, which makes the gm curve flat to the third order. The cell is a schematic for now. Its layout comes in a later step of the plan. It holds no degeneration device, so the planted fault that shorts one has nothing to short, and three recorded attempts at a degenerated cell are described under [Degeneration](#degeneration).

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
| low-pass gm1 and both gm2 | 4.991 nA | 86.83 nS | 86.325 nS | none |
| high-pass gm1 | 1.640 nA | 29.31 nS | 29.037 nS | _h1 |
| high-pass gm2 | 0.807 nA | 14.65 nS | 14.448 nS | _h2 |

Note that the cell gives 0.6 % to 1.4 % less gm than the sizing study's targets. The study takes the cell's gm against its current from a table of points that was measured at vcm 0.87 V and ngspice's default gmin, and the benches run at 0.82 V with gmin at 1e-15 S. Each gm row is therefore held against the cell's own gm at tt_27 at its current, which the ac bench keeps. gm does not scale exactly with the current either, because the input devices sit deeper in weak inversion at the lower currents, where gm/I is larger.

## Sizes

| Devices | Kind | Unit W/L | Units |
|---|---|---|---|
| centre pair | nfet_01v8 | 2/8 | 2 a side |
| offset pairs | nfet_01v8 | 2/8 | 22 on the wide side, 2 on the narrow side |
| tails and bias reference | nfet_01v8 self-cascode | 16/1 over 8/20 | reference 3, centre tail 2, each offset tail 3 |
| load mirror | pfet_01v8 self-cascode | 40/1 over 32/10 | one each side |

A self-cascode stacks a wide device over a narrow one with their gates joined. The lower device sets the current, and the upper one holds its drain steady, so the tails copy the reference although their drains sit higher than its own. In a probe of an earlier version of the cell with plain mirrors, run outside the repository, gm moved from -1.9 % to +2.0 % over the 15 corners, and the self-cascodes brought it inside 1 %.

## Figures

The figures below are from `signoff run signoff/transconductor.toml` on 2026-12-25, on the schematic, over the eleven locked corners and ss_0, sf_0, fs_0 and ff_70 at 1.62 V, with an ideal PTAT bias, vcm at 0.82 V and gmin at 1e-15 S. The run ended in SIGNOFF OPEN. The cell has no layout yet, so every row is held on the schematic only. Each entry is the worst value over the 15 corners, with the corner where it occurs.

| Row | Limit | 4.991 nA | 1.640 nA (_h1) | 0.807 nA (_h2) |
|---|---|---|---|---|
| gm against its value at tt_27 | +-1 % | -0.87 % (fs_0 at 1.62 V) and +0.86 % | -0.81 % and +0.83 % (sf_70) | -0.78 % and +0.84 % (sf_70) |
| least drain-source voltage, inputs at vcm +- 170 mV | 100 mV | 123.6 mV (sf_0 at 1.62 V) | 151.5 mV (sf_0 at 1.62 V) | 142.1 mV (sf_70) |
| gm over output conductance | 100 | 131 (sf_70) | 125 (sf_70) | 121 (sf_70) |
| linear range (10 % fall of gm) | 72 mV | 91.4 mV (sf_0 at 1.62 V) | 89.2 mV (ff_0) | 87.9 mV (ff_0) |
| HD3 at 104.6 mV peak, 200 Hz | -34.5 dB | -40.5 dB (ff_0) | -38.0 dB (sf_0 at 1.62 V) | -35.8 dB (sf_0 at 1.62 V) |
| noise excess over 4 k T gm, 100 Hz to 2 kHz | 8.51 | 6.58 (fs_70) | 6.79 (fs_70) | 6.63 (fs_70) |
| gm bandwidth (3 dB), stretch | 36 kHz | 16.1 kHz (sf_0 at 1.62 V), missed | 6.55 kHz (sf_0 at 1.62 V), missed | 3.69 kHz (sf_0 at 1.62 V), missed |
| capacitance of one input at 1 kHz, stretch | 0.3 pF | 0.72 pF (fs_0 at 1.62 V), missed | 0.69 pF (fs_0 at 1.62 V), missed | 0.68 pF (fs_0 at 1.62 V), missed |

The low-pass current has three more rows.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| mean plus and minus 3 sigma of gm, 40 mismatch samples | +-1.8 % | -2.62 % and +2.44 % | tt_27 | missed |
| supply current, bias included | 27.12 nA | 21.1 nA (18.4 nA at tt_27) | ff_70 | met |
| linear range over a plain pair of the same tail (stretch) | 3.5 | 3.77 | sf_0 at 1.62 V | met |

Every limit is the sizing study's except the two stretch rows of bandwidth and input capacitance. The locked configuration holds the low-pass rows, and the project's own limits file holds the same rows for the two high-pass currents.

Note that gmin matters here. ngspice's default puts 1 pS across every junction, times each device line's m, and at nanoamperes that is no small term: with the default the high-pass gm2 cell's gm over go read 99.2 at sf_70, and at 1e-15 S it reads 121. The configuration sets gmin to 1e-15 S, and each cell's stored gm at tt_27 was measured again at that setting.

The sizing study needs the bandwidth and the input capacitance at each current for its network. The points below are those of the same run.

| Bias at 27 C | gm at tt_27 | gm bandwidth at tt_27 | Least gm bandwidth | Input capacitance at tt_27 | Largest input capacitance |
|---|---|---|---|---|---|
| 4.991 nA | 86.325 nS | 17.9 kHz | 16.1 kHz at sf_0 and 1.62 V | 0.701 pF | 0.717 pF at fs_0 and 1.62 V |
| 1.640 nA | 29.037 nS | 7.40 kHz | 6.55 kHz at sf_0 and 1.62 V | 0.676 pF | 0.691 pF at fs_0 and 1.62 V |
| 0.807 nA | 14.448 nS | 4.15 kHz | 3.69 kHz at sf_0 and 1.62 V | 0.662 pF | 0.676 pF at fs_0 and 1.62 V |

### Second harmonic

In the band-pass each cell has its inn on its own output, and the high-pass gm2 cell has its inp on vcm, so its inputs swing in common mode as well as differentially. The hd bench wires the cell that way, drives the shared node with 104.6 mV peak, and reads HD2 and HD3 at 490 Hz and at 1.2 kHz. The HD2 limit of -39.2 dB is the sizing study's (Band-pass sizing, section Linearity and THD): the THD row less 1 dB, beside the network's HD3, leaves -42.3 dB of HD2 at vout at 200 mVpp, and the network carries each cell's HD2 there at the weights that the study prints, -11.1 dB for the high-pass gm2 cell. The HD3 rows of this bench are stretch rows against the 200 Hz row's -34.5 dB.

| Figure | 4.991 nA | 1.640 nA | 0.807 nA |
|---|---|---|---|
| HD2 at 490 Hz, tt_27 | -44.3 dB | -37.2 dB | -32.2 dB |
| HD2 at 490 Hz, worst | -42.1 dB, met | -34.7 dB, missed | -30.1 dB, missed |
| HD2 at 1.2 kHz, tt_27 | -37.3 dB | -29.7 dB | -24.7 dB |
| HD2 at 1.2 kHz, worst | -34.7 dB, missed | -27.6 dB, missed | -23.0 dB (ss_0 at 1.62 V), missed |
| HD3 at 490 Hz, tt_27 | -45.0 dB | -39.6 dB | -36.6 dB |
| HD3 at 490 Hz, worst | -38.8 dB | -34.9 dB | -32.9 dB, missed |
| HD3 at 1.2 kHz, tt_27 | -40.8 dB | -36.4 dB | -36.9 dB |
| HD3 at 1.2 kHz, worst | -35.9 dB | -33.2 dB, missed | -35.2 dB (sf_0) |

The tt_27 values come from `signoff sim signoff/transconductor.toml hd --corner tt_27` on the same day, and every worst value but the two marked is at sf_0 and 1.62 V. Both harmonics rise with frequency and as the current falls, because the cell's internal nodes are slower at the high-pass currents, and the HD2 of the high-pass gm2 cell at 490 Hz is 9 dB over its limit. This matches the band-pass, whose THD at 200 mVpp misses -40 dB by HD2. The study weights the gm2 cell's HD2 of -32.2 dB at -43.3 dB at vout, and the band-pass's HD2 was -40.04 dB to -40.36 dB over the corners in `signoff run signoff/bandpass.toml` on 2026-12-25.

### Mismatch

The spread of gm over 40 samples is set by the narrow sides of the offset pairs (two 2/8 units), the bias reference, and the load mirror's lower devices. A sensitivity run at tt_27 (each device line's threshold moved by 1 mV, weighted by the kit's sigma for its size with the width factor) predicts 0.793 % at 1 sigma against 0.845 % measured, with the shares of the variance below.

| Devices | Share of the variance |
|---|---|
| narrow sides of the offset pairs (b2 and c1) | 39 % |
| load mirror, lower devices (32/10) | 24 % |
| bias reference, lower device (3 units of 8/20) | 22 % |
| tails, lower devices | 10.5 % |
| wide sides of the offset pairs | 4 % |

Three sizes were tried against the row, each with `signoff sim signoff/transconductor.toml ac --samples 40` and the other benches at the 15 corners in a scratch copy of the configuration on 2026-12-25, with gmin at 1e-15 S. Each spread is taken about the size's own gm at tt_27.

| Size | gm over 40 samples | Input capacitance, tt_27 and worst | gm bandwidth, tt_27 and least | Area forecast | Other rows |
|---|---|---|---|---|---|
| the cell as built | -2.62 % and +2.44 % | 0.701 pF and 0.717 pF | 17.9 kHz and 16.1 kHz | 8,240 um2 | |
| offset pairs doubled (narrow 4, wide 44) | -2.37 % and +2.18 % | 1.305 pF and 1.334 pF | 19.1 kHz and 16.8 kHz | 10,822 um2 | headroom 105.2 mV |
| bias reference, tails and load mirror four times (reference 12, tails 8 and 12, load 4 units a side) | -1.98 % and +1.88 % | 0.700 pF and 0.715 pF | 5.70 kHz and 5.15 kHz | 23,022 um2 | HD3 of the high-pass gm2 cell -33.2 dB at 8 corners |
| both, as far as the row needs (narrow 4, reference 18, tails 12 and 18, load 3 units a side) | -1.67 % and +1.56 %, met | 1.304 pF and 1.332 pF | 7.46 kHz and 6.64 kHz | 31,865 um2 | HD3 of the high-pass gm2 cell -33.1 dB at 8 corners, its gm +1.16 % at sf_70 |

The cell as built forecasts 8,240 um2 with one ring for each polarity, within the plan's 8,400 um2 a cell. Only the last size meets the row, at twice the input capacitance and almost four times that budget, and it breaks two rows of the high-pass cells. Each 0.1 pF more at a high-pass cell's input costs about 0.16 dB of the band-pass's midband gain, which has about 0.19 dB left on the schematic and none with the two MIM arrays extracted (emg_bandpass, What is open), so the row cannot be met at a capacitance and area that the band-pass can carry. It stands as missed, with the three sizes in the pending row transconductor:spec:gm_mc/schematic. Each area is the sizing study's forecast (every size of kit device drawn as fingered transistors in a ring for each polarity, wired at a routing factor of 1.4).

### The binned models

signoff simulates the kit's continuous models. The same ac bench was run once on the binned models (`.lib sky130.lib.spice` with the tt to fs sections and tt_mm for the samples, gmin 1e-15 S, seeds 1 to 40) on 2026-12-25, from a scratch deck outside the configuration.

| Figure | Limit | 4.991 nA | 1.640 nA | 0.807 nA |
|---|---|---|---|---|
| gm over 15 corners against its tt_27 value | +-1 % | -1.13 % (sf_0 at 1.62 V) and +1.37 % (fs_70), missed | -1.17 % and +1.45 % (fs_70), missed | -1.20 % and +1.50 % (fs_70), missed |
| gm over 40 samples, mean +- 3 sigma | +-1.8 % | -4.91 % and +4.96 %, missed | not run | not run |

Both misses stand in signoff/pending under renlet:transconductor_binned.

### Headroom

The headroom row takes each input to vcm +- 170 mV in all four combinations, with the output at vcm. Every cell meets it at vcm 0.82 V. The low-pass cell keeps the least, 123.6 mV at sf_0 and 1.62 V, on the wide device of offset pair b. The least drain-source voltages at that corner are these, from the op bench's log of the same run.

| Device | 4.991 nA | 1.640 nA | 0.807 nA |
|---|---|---|---|
| centre pair, inp side (a1) | 178.5 mV | 205.0 mV | 220.3 mV |
| centre pair, inn side (a2) | 313.2 mV | 282.5 mV | 263.3 mV |
| offset pair b, wide inp side (b1) | 123.6 mV | 151.5 mV | 167.4 mV |
| offset pair b, narrow inn side (b2) | 275.7 mV | 245.7 mV | 226.8 mV |
| offset pair c, narrow inp side (c1) | 157.0 mV | 182.8 mV | 196.4 mV |
| offset pair c, wide inn side (c2) | 274.9 mV | 245.3 mV | 226.6 mV |
| tail a | 229.2 mV | 260.0 mV | 279.3 mV |
| tails b and c | 267.1 mV and 267.6 mV | 297.2 mV and 297.4 mV | 316.1 mV and 316.2 mV |
| bias reference | 369.0 mV | 330.0 mV | 305.5 mV |
| load mirror, diode and output | 616.9 mV and 800.0 mV | 589.7 mV and 800.0 mV | 577.6 mV and 800.0 mV |

The inp side of every pair hangs from the load's diode, one pfet gate voltage below vdd, and the wide device of offset pair b has the least gate voltage, so that device sets the headroom at the low supply. The load's lower device is 32/10, whose gate voltage is lower than a narrower one's. The cells at the high-pass currents keep more there, because the load's diode drops less at their currents. At 70 C the nfet gate voltages are lower, and lower still at a lower current, so the sources of the pairs rise towards the output, which sits at vcm. The high-pass gm2 cell therefore keeps its least at sf_70, 142.1 mV on b2, the narrow inn device of offset pair b.

### The vcm window

vcm is the centre of the window that is common to gm_triplet at its three currents and to the three followers over the 15 corners. The sizing study finds it with its window probe (renlet/sizing/window.py), which sweeps vcm at each corner and finds where every device of each cell's `saturated()` list keeps 100 mV with the inputs at vcm +- 170 mV (gm_triplet in the same four cases as the op bench, each follower in its follower connection). Band-pass sizing gives each cell's window in its section "vcm from the cells' own windows". In the study's run of 2026-12-25 that set the currents and vcm, the common window runs from 791.5 mV, set by the low-pass follower's tail at fs_0 and 1.62 V, to 848.9 mV, set by b1 of gm_triplet at the low-pass current at sf_0 and 1.62 V. vcm of 0.82 V therefore leaves 28.5 mV to the lower edge and 28.9 mV to the upper one. gm_triplet's own window at the low-pass current runs from 717.8 mV (tail a at fs_0 and 1.62 V) to that upper edge, and it is wider at the high-pass currents.

tests/test_sizing_window.py checks the probe against the op bench at the low-pass current, at tt_27 and at sf_0 and 1.62 V. The op bench run 2 mV inside each edge must keep 100 mV, and 2 mV outside it must fall short on the device that the probe names.

## Degeneration

The specification plants a fault that shorts a degeneration device and expects the band-pass THD row to catch it. gm_triplet linearises by offset pairs alone and has no device in a source path, so three forms with a degeneration device have been built and measured. Each missed a row, so gm_triplet stays the product and the fault stands in signoff/pending (renlet:fault:short_degeneration) with the record below.

| Form | Description | Measured | What misses |
|---|---|---|---|
| split tails joined by a triode, gate from a saturated replica (gm_split) | renlet/blocks/transconductor.py, SplitTail | stretch rows of signoff/transconductor.toml | gm -4.26 % (ss_0 at 1.62 V) to +3.14 % against +-1 %, HD3 -28.9 dB against -34.5 dB |
| input sources into diode-connected nfets meeting at one tail (gm_stacked) | Stacked | stretch rows of signoff/transconductor.toml | no room for the tail at vcm 0.82 V (0.33 mV to 21.9 mV), gm -76.7 % to +79.2 %, no linear range at tt_0, ss_0 and fs_0, HD3 -33.6 dB |
| split tails joined by a triode in two halves, gate set by a one-transistor servo from a replica triode (gm_servo) | ServoTriode | signoff/servo.toml | gm -1.48 % (ss_0 at 1.62 V) to +1.11 % (ff_0), gm over 40 samples -4.82 % and +4.36 %, supply 30.6 nA at ff_70 against 27.12 nA, HD2 at 490 Hz -38.2 dB to -25.9 dB over the three currents against -39.2 dB |

The Renlet architecture (section Degeneration and the planted fault) lists four more forms that were probed and not built, with their misses.

### The first two forms

The split-tail and stacked forms are described beside the chosen cell, with self-cascode mirrors of the same kind. The benches bias them with fixed currents, which were set to match the chosen cell's supply current at an earlier operating point, and hold each against its own gm at tt_27. Their figures are from the same run as the chosen cell's.

| Figure | Split-tail | Stacked |
|---|---|---|
| gm at tt_27 | 56.292 nS | 44.933 nS |
| supply current at tt_27, bias included | 17.4 nA | 11.1 nA |
| gm against its value at tt_27 | -4.26 % to +3.14 % | -76.7 % to +79.2 % |
| least drain-source voltage | 119.8 mV | 0.33 mV |
| linear range | 124 mV at least | none found at tt_0, ss_0 and fs_0 |
| HD3 at 104.6 mV peak | -28.9 dB | -33.6 dB |
| noise excess | 7.01 | 6.46 |
| gm over go | 122 | 124 |

The split-tail form loses gm stability in its degeneration device. Its gate comes from a diode-connected replica in saturation, and the kit's nfet_01v8 does not hold the ratio of a device's conductance at zero drain voltage to a saturated twin's current at the same gate voltage. In a probe of the split-tail cell run outside the repository, that ratio moved by 7 % between 0 C and 70 C, and gm moved with it. The stacked form has no room for its tail. At vcm 0.82 V the tail keeps from 0.33 mV to 21.9 mV over the corners, so it cannot carry the current that its bias sets.

### The servoed triode (gm_servo)

The third form keeps the split tails and joins the input sources by a triode nfet drawn as two halves in series, s1 to mid and mid to s2. A replica triode of the same unit runs from node b to mid. Servo device a (one unit, diode-connected) sits on mid and servo device b (four units) on b, and pfet copies of the bias feed both with the same current. In weak inversion that puts b at UT ln 4 above mid, and device b drives the common gate g until the replica conducts its current at that drain voltage. The replica's conductance is then a PTAT current over a PTAT voltage, whatever the process, and the halves copy it by their length ratio. The halves sit near 0.3 V of overdrive, where a triode stays linear over the 50 mV that each half sees at 104.6 mV of input. The high-pass cells carry the same devices with the triodes three and six times longer (gm_servo_h1 and gm_servo_h2), so that their overdrive stays the same at a third and a sixth of the current.

| Devices | Kind | Unit W/L | Units |
|---|---|---|---|
| inputs | nfet_01v8 | 4/4 | 2 a side |
| tails and bias reference | nfet_01v8 self-cascode | 16/1 over 8/20 | reference 3, each tail 6 |
| degeneration halves | nfet_01v8 in series | 0.5/20 | 8 levels each (24 and 48 in the high-pass cells) |
| replica triode | nfet_01v8 in series | 0.5/20 | 32 levels (96 and 192) |
| servo devices a and b | nfet_01v8 | 4/4 | 1 and 4 |
| servo current sources | pfet_01v8 self-cascode | 16/10 over 4/10 | a diode and two copies, fed by one nfet copy of the reference |
| load mirror | pfet_01v8 self-cascode | 40/1 over 32/10 | one each side |

The triode's width is 0.5 um because a 0.42/20 nfet gives no operating point at the ss corner of the continuous models (0.42/18 and 0.45/20 do). The figures below are from `signoff run signoff/servo.toml` on 2026-12-25, on the schematic, with gmin at 1e-15 S. It is run by hand with `make attempts`, because its long triode stacks make it slow (445 s on 8 cores). The run ended in SIGNOFF OPEN, with every miss under the pending row servo:spec:*.

| Row | Limit | 4.991 nA | 1.640 nA | 0.807 nA |
|---|---|---|---|---|
| gm at tt_27 | | 88.651 nS | 29.623 nS | 14.668 nS |
| gm against its value at tt_27 | +-1 % | -1.48 % (ss_0 at 1.62 V) and +1.11 %, missed | -1.44 % and +1.16 %, missed | -1.47 % and +1.16 %, missed |
| gm over 40 samples | +-1.8 % | -4.82 % and +4.36 %, missed | not run | not run |
| least drain-source voltage | 100 mV | 168.3 mV | 126.3 mV | 105.2 mV (ff_70 at 1.62 V) |
| gm over go | 100 | 185 | 183 | 181 |
| linear range | 72 mV | 79.0 mV (ff_0) | 77.3 mV | 76.8 mV |
| HD3 at 104.6 mV peak, 200 Hz | -34.5 dB | -36.1 dB (ff_0) | -35.4 dB | -34.9 dB |
| HD2 at 490 Hz, wired as in the band-pass | -39.2 dB | -38.2 dB (sf_0 at 1.62 V), missed | -35.5 dB, missed | -25.9 dB (ss_0 at 1.62 V), missed |
| HD2 at 1.2 kHz, wired as in the band-pass | -39.2 dB | -35.4 dB, missed | -28.0 dB, missed | -17.0 dB (ss_0), missed |
| noise excess | 8.51 | 7.02 (ss_70) | 7.12 | 7.26 |
| supply current, bias included | 27.12 nA | 30.6 nA (ff_70), missed | | |
| gm bandwidth, stretch | 36 kHz | 19.8 kHz | none found | none found |
| input capacitance, stretch | 0.3 pF | 0.062 pF, met | 0.060 pF, met | 0.061 pF, met |
| area forecast | 8,400 um2 | 12,918 um2 | 21,324 um2 | 33,881 um2 |

Each area is the sizing study's forecast, which draws every series gate as a contacted finger, so the long triodes weigh heavily in it. The folded series stack of the plan would take less, but it is not built yet. Temperature alone moves gm by 0.25 % or less, and the ss and ff corners carry the rest. The replica's own conductance (its current over b - mid) stays within -0.8 % and +0.8 % at tt, ss and ff at 0 C and 70 C in an operating-point probe, so the remaining 1.5 % lies between the halves at zero drain voltage and the replica at UT ln 4. It was not traced further. A probe with a servo ratio of 2 and longer triodes gave -1.51 % to +1.07 %, so a smaller drain voltage alone does not remove it. The mismatch comes from the servo pair (4/4 devices, about 0.94 mV of offset at 1 sigma against 42 mV of drain voltage, some 1.5 % of gm at 1 sigma) and the pfet sources. The supply misses because the bias, the tails at 10 nA a side and the servo's copy add up to 26.7 nA at tt_27 and rise with the PTAT bias. At the high-pass currents the gm bandwidth is not found, because gm rises again through the triodes' gate capacitance before it has fallen 3 dB, and the HD2 of the high-pass gm2 cell, wired as in the band-pass, is 13 dB over its limit at 490 Hz.

The degeneration carries most of the linear range, so the planted fault would show. With tests/faults/short_degeneration.patch applied to a scratch copy on 2026-12-25, `signoff sim signoff/servo.toml` of the hd3, ac and hd benches read an HD3 at 200 Hz of -20.9 dB to -18.2 dB over the 15 corners at the low-pass current (-17.6 dB at worst at the other two), and gm rose by 147 % to 157 %. The band-pass's network lowers the high-pass gm2 cell's HD3 by about 14.4 dB, so a shorted cell near -18 dB would put the band-pass near -32 dB against the -40 dB row. The form misses the gm, mismatch, supply and HD2 rows, so it is not the product, and the fault cannot be judged on the band-pass.

### The review

A reviewer who had no part in the choice read it against the plan and the locked rows, with a scratch netlist of the low-pass sizes, and tried to break it with decks of their own. The typed description and its benches were written while the review ran, with the same sizes, and no size was changed after it. Its findings are K1 to K8 of the [review table](design_review.rst). Headroom at the 1.62 V corners (168.3 mV at least), the servo loop (76.3 degrees of phase margin or more), start-up from every forced guess, the noise and gm over go held. gm over the corners (K1), gm under mismatch (K2), the supply at 70 C (K3) and HD2 wired as in the band-pass (K6) missed, as the configuration found. The low-pass sizes alone missed HD3 and the linear range at the high-pass currents (K4) and scaled their gm faster than the current (K5), which the longer triodes of gm_servo_h1 and gm_servo_h2 mend. With the low-pass cell in all five places, the reviewer's band-pass deck read THD at -32.37 dB at tt_27 without the fault (K7), so the THD row could not yet show that it catches the fault, although the shorted cell's HD3 of -17.4 dB to -20.9 dB would show (K8).

### Directions left

The plan left three directions open, and a probe of each before this attempt found the following.

- A triode whose gate comes from a saturated replica, sized for the least drift. Near 100 nA a square the triode is in weak to moderate inversion, its current saturates within a few UT of drain voltage, and more degeneration made the cell less linear (HD3 -30.2 dB and a linear range of 55 mV at 70 nS). With the replica in strong inversion the cell was linear (HD3 -39.8 dB, linear range 95 mV), but gm followed the square root of the process's transconductance parameter, +2.4 % at ff.
- The servoed triode, built above.
- The folded diode form at vcm near 1.15 V. A folded branch must carry at least its side's share of the tail, so the supply is at least twice the tail plus the bias, against 27.12 nA with a tail of 10 nA or more for this gm and linear range, and the five-transistor followers cannot serve vcm 1.15 V at 1.62 V.

## Open problems

- The mean plus and minus 3 sigma of gm over 40 samples at tt_27 is -2.62 % and +2.44 %, against +-1.8 %, and only a cell of twice the input capacitance and four times the area meets it (see Mismatch). On the binned models the spread is -4.91 % and +4.96 %. Only the low-pass current is run over mismatch samples in the configuration.
- The HD2 rows at 490 Hz and 1.2 kHz miss at the high-pass currents, and at 1.2 kHz at the low-pass current (see Second harmonic).
- gm falls 3 dB at 16.1 kHz, 6.55 kHz and 3.69 kHz at the three currents, because the load mirror's gate area loads the diode node at a few nA. The sizing study counts the pole in its network (Band-pass sizing, "What the transconductor costs the band-pass").
- Each input carries 0.65 pF to 0.72 pF over the corners and currents, against the stretch limit of 0.3 pF. The sizing study counts it in the same network.
- The cell holds no degeneration device, so the planted fault that shorts one has no target (see Degeneration).
- On the binned models gm moves by up to -1.20 % and +1.50 % over the 15 corners.

## Benches

| Bench | Figures |
|---|---|
| benches/transconductor/ac.sp | gm and its error against its value at tt_27 at 10 Hz, gm over go, gm bandwidth, input capacitance at 1 kHz |
| benches/transconductor/op.sp | least drain-source voltage of every saturated device with the inputs at vcm +- 170 mV, supply current |
| benches/transconductor/lin.sp | linear range, and at the low-pass current that of a plain pair of the same tail and their ratio |
| benches/transconductor/hd3.sp | HD3 of a 200 Hz sine of 104.6 mV peak, projected over one whole period after four |
| benches/transconductor/noise.sp | output noise power from 100 Hz to 2 kHz over 4 k T gm |
| benches/transconductor/hd.sp | HD2 and HD3 at 490 Hz and 1.2 kHz with inp at vcm and inn on the output, 104.6 mV peak |
| benches/servo/*.sp | the same figures for gm_servo at its three currents, with the linear range swept to +-200 mV in 2 mV steps |

Every bench runs the chosen cell at the three currents, which are set in one .param line at its top, and prints the high-pass figures under the suffixes _h1 and _h2. Each bench holds the output at vcm through a 0 V source and feeds the bias with an ideal PTAT current. tests/test_transconductor.py runs the ac, noise, hd3, hd and lin benches on the stand-in cells in benches/methods, whose answers are worked by hand: two resistors and a capacitor (gm = 1/(4 R), gm over go 0.5, bandwidth 1/(pi R C), a noise excess of 2), a cubic source with a known HD3 of -30.52 dB, a source with known square and cubic terms (HD2 -32.85 dB and HD3 -30.52 dB in the hd bench's wiring), and a tanh whose gm falls 10 % at 65.49 mV. The servo benches were not run on stand-ins. Every copy of the cell in a bench must give the same answer there. The headroom and the supply current are read directly from node voltages and a source current, and were not checked on a stand-in. The test does check that `saturated()` of each form lists exactly the devices and nets that the op bench reads, and the window probe's agreement with the op bench (above) checks the bench's headroom against a second simulation.
