# Renlet

Renlet is a Python library of typed layout primitives for the SKY130 1.8 V devices nfet_01v8, pfet_01v8 and cap_mim_m3_1. One typed description of a cell gives its SPICE subcircuit, its GDS layout (drawn with gdstk) and its LEF abstract. The first product block is `emg_bandpass`, a gm-C band-pass from 200 Hz to 1200 Hz for surface EMG in a prosthesis, described in [emg_bandpass](doc/emg_bandpass.md). It exists as a schematic, measured against every row of its specification, and has no layout yet.

What exists today is the foundation: typed units, the sky130 layer map and design rules, the three emitters, the primitives (the fingered transistor, the guard ring, the ratioed mirror, the common-centroid differential pair and the common-centroid MIM array) with their signed-off gallery, the ring closure and centroid checks, the schematics of the transconductor, the followers, the output buffer, the bias branches and the band-pass with their benches, and the band-pass sizing study, whose report is [Band-pass sizing](doc/sizing.md).

## Set-up

You need two commands.

| Command | What it does |
|---|---|
| `make` | makes the Python environment in .venv, builds every view, runs the layout checks and signs off every configuration |
| `make test` | makes the environment and runs the unit tests, the sizing study's among them |

`make views` writes build/primitives/CELL.gds, .lef and .spice for every gallery cell, with build/primitives/layout_checks.json, which declares each cell's guard rings. `make check-layout` runs the layout checks on the cells that the manifest declares, and `make signoff` runs `signoff run` on each configuration and prints signoff/pending.

The environment is a venv made from python3 (3.11), with gdstk, numpy, sympy, klayout, matplotlib and pytest from PyPI. matplotlib draws the band-pass gain plot of doc/emg_bandpass.md.

## Tools the project needs

These come from the machine, not from this repository.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, rebuilt views and the specification rows over corners |
| Magic | DRC in the kit's full rules, and extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck, and the layout checks in Python |
| ngspice | testbenches and the unit test of the device multiplier |
| PDK_ROOT with sky130A | the kit's models, rule decks and technology files |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints. That list also holds every row, cell, view and fault of the plan that is not built yet.

## The fingered transistor

`FingeredMos(device, w, l, fingers, contact_columns=1)` describes nfet_01v8 or pfet_01v8 with a finger width and a gate length in um. It lives in renlet.primitives, and the package exports it. Lengths are held as whole nanometres on the 5 nm grid, and each parameter must lie in the range below.

| Parameter | Least | Most |
|---|---|---|
| w, finger width | 0.42 um (difftap.2) | 100 um, the widest finger the cell draws |
| l, gate length | 0.15 um (poly.1a) | 20.2 um, where the kit's model bins end |
| fingers | 1 | 200 |

The model bins of both devices stop at L = 20.2 um and W = 1010 um, and ngspice finds no model one grid step beyond them. The bounds on finger width and on fingers are the library's own. The gate strap feeds each finger from one end only, so a wider device is drawn with more fingers, and a width in nanometres given as micrometres is refused. The finger bound catches a mistyped count.

The cell has shared source and drain diffusion, a poly gate strap with its contact at the left, and a body tie under the source bus (a p+ tap for the nfet, an n+ tap in the n-well for the pfet). Its ports are d, g, s and b, each labelled on met1 in the cell's top level. In SPICE the cell is one kit device line, with W per finger and the finger count as m.

| Cell | Device | W per finger | L | Fingers |
|---|---|---|---|---|
| nfet_w1_l0p15_f1_c2 | nfet_01v8 | 1 um | 0.15 um | 1 |
| nfet_w2_l1_f4 | nfet_01v8 | 2 um | 1 um | 4 |
| nfet_w4_l4_f2 | nfet_01v8 | 4 um | 4 um | 2 |
| pfet_w1_l0p15_f1_c2 | pfet_01v8 | 1 um | 0.15 um | 1 |
| pfet_w2_l1_f4 | pfet_01v8 | 2 um | 1 um | 4 |
| pfet_w4_l4_f2 | pfet_01v8 | 4 um | 4 um | 2 |

Every kit device line carries its count twice, as mult and as m. The kit's models scale the current with m but divide their mismatch by sqrt(mult), so a line with m alone would draw one mismatch sample for all its fingers and overstate the spread of a mismatch run. LVS accepts both. A MIM line carries mf for the same reason.

The minimum-length cells carry two contact columns in each source and drain (the suffix c2), which lowers the series resistance that Magic extracts on each terminal from 84 Ohm to 74 Ohm. Those figures come from `signoff extract` of both forms with parasitics = "rc", a probe outside the signed-off configuration.

The committed views in views/primitives are generated by `python -m renlet.primitives.gallery` and say so in their first line. A `[[rebuilt]]` entry in signoff/primitives.toml holds them equal to the views just built.

A description that breaks a rule raises an error when it is made, so no file is written for it. The error names the parameter.

| Error | Raised for |
|---|---|
| UnitError | a value that is not a finite number (for example "abc" or nan), a fraction of a finger, or a mix of two kinds of quantity |
| GridError | a length off the grid, zero or negative, a value outside the range given for its parameter, or fewer than one contact column |
| KitError | an unknown device or kit |

Electrical quantities (Voltage, Current and the others in renlet.units) refuse nan and infinity with UnitError.

## The guard ring

`GuardRing(kind, inner_w, inner_h, width=0.41, net="b")` is a closed ring of tap around an inner box, either a p+ tap in the substrate (kind "ptap") or an n+ tap in an n-well (kind "ntap"), with one port for its net. li1 and met1 run along its whole centre line, and licon and mcon cuts are placed at their rules' pitch, clear of the corner squares so that cuts on two sides keep their spacing. An ntap ring puts itself and everything inside it into one n-well. The width must be 0.41 um or more (one contact row inside licon.7) and a multiple of 10 nm.

`FingeredMos(..., ring=True)` places the transistor inside a ring of its body's kind, 0.6 um clear of the cell, and ties the ring to the body pin b with a met1 bar. The cell's name gains the suffix _ring. A bare ring is DRC clean alone, but it holds no device, and signoff's LVS refuses a schematic without one, so the gallery shows both ring kinds around transistors.

## The ratioed mirror

`Mirror(device, w, l, ratio, contact_columns=1)` is a current mirror of nfet_01v8 or pfet_01v8 units. A unit is two fingers of width w and length l around its own drain, so every unit sees the same diffusion and the same neighbours. The first count of the ratio is the diode-connected input and each further count is an output, so (1, 4) has one output of four units and (2, 3) one of three. Units are placed in one row, interdigitated and symmetric about the centre wherever the counts allow (1:4 as B B A B B, 2:3 as B A B A B), with a dummy finger at each end whose gate, source and drain are on the rail. The row sits in a guard ring on the rail.

| Port | Layer | Net |
|---|---|---|
| in | met2 | the input drains and the gate strap |
| out, or out1 and on for more outputs | met2 | the output drains |
| rail | met1 | sources, dummies and the guard ring (vss for an nfet mirror, vdd for a pfet mirror) |

The drains reach their met2 buses through met1 strips and one via each, and the gate strap is contacted under every input drain strip. At most 64 units are drawn, a bound that catches a mistyped ratio.

## The differential pair

`Pair(device, w, l, units, rows=1, contact_columns=1)` is a differential pair of nfet_01v8 or pfet_01v8 units, built from the same rows as the mirror. Side A takes inp and drives outp, and side B takes inn and drives outn. units is the even count of units a side. In one row the units are placed ABBA repeated (ABBA ABBA for four a side), and in two rows the second row is the complement of the first (ABBA over BAAB), drawn upside down so that both rows face their buses. Every source is on the shared tail, a dummy finger at each row end has its gate, source and drain on tail, and the pair sits in a guard ring on body.

| Port | Layer | Net |
|---|---|---|
| inp, inn | met2 | the gates of side A and side B |
| outp, outn | met2 | the drains of side A and side B |
| tail | met1 | every source and the dummies |
| body | met1 | the guard ring (the substrate of an nfet pair, the n-well of a pfet pair) |

Each unit's two gate fingers are joined by a poly strap, which is contacted over the left finger and run up on met1 to its input bus. A pair of two rows has a set of four buses for each row, stacked in mirror order, and each net's two buses are joined by a met1 link beside the rows, the links of side A on the left and those of side B on the right. The gate contact over a finger needs L of 0.5 um or more, and that bound holds for the mirror too. At most 32 units a side are drawn.

## The MIM array

`MimArray(w, l, counts)` holds one capacitor for each count, named a, b and on, built from cap_mim_m3_1 units with a capm plate of w by l (10 um to 30 um each). The active units fill the most nearly square grid of exactly their number, and each capacitor owns pairs of slots that mirror each other through the grid's centre, spread over the grid, so every capacitor's centroid is the centre. An odd count takes the middle slot, so at most one count may be odd, and only when the total is odd. A ring of dummy units surrounds the grid, and the dummies' plates are both on dum.

Every unit has its own met3 bottom plate, 0.14 um larger than capm. The top plate is reached by a met4 strap 0.33 um wide over a column of three via3 at the plate's top edge, and the bottom plate by a met3 tab at its lower edge. Straps and tabs drop through via2 to met2 landings on one row in the middle of the channel between two rows of plates. Plates are 1.2 um apart (capm.2b), and the met3 on the landing row keeps 1.34 um from capm (capm.11), which makes the channel 3.18 um high and the pitch 11.48 um by 13.18 um (151.3 um2 a site) for one or two capacitors.

The met2 buses of a channel run the whole row beside the landing row, 0.26 um wide at a 0.4 um pitch, clear of the plates. Bottom-plate buses run below the landing row and top-plate buses above it, with a dum bus between the groups and another between the top-plate buses and the row above, so no top plate's bus runs beside a bottom plate's bus or edge. A landing joins the nearest bus in met2 and steps under the others in met1, which never enters a plate (capm.10). Each net's buses meet on a met1 link left of the array, which carries the net's pin. The left end dummies run along the landing row to the dum link, and the right ones join a met2 bus under the right dummy column, the only met2 under a plate. No wire crosses a plate in met4 other than its own strap. With three or more capacitors the channel grows to hold the buses.

The plan asked for the buses under the plates, so that the pitch would fall toward the rule limit. The channel that the top plate's met3 pad needs (1.34 um each side of it) already holds the buses of two capacitors, so the pitch reaches the 151.3 um2 floor that the pad sets without any bus under an active plate.

| Port | Net |
|---|---|
| top_a, bot_a, top_b, bot_b and on | the top and bottom plates of each capacitor |
| dum | both plates of every dummy unit, to be tied to a quiet supply |

`MimArray.pitch()` and `MimArray.footprint()` give the pitch and the bounding box in nm without drawing, and tests/test_mim.py holds the footprint equal to the drawn box. The band-pass's arrays at the plan's counts, (78, 39) and (78, 78), measure 175.86 um by 145.48 um and 175.86 um by 185.02 um. They passed DRC and LVS in a scratch run on 2026-12-25 and are not signed off. In that run Magic extracted 184 fF and 249 fF between the two top plates of each array and 256 fF and 392 fF between the bottom plates, about 1 % to 2.3 % of a capacitor, which the gallery's bench cannot see. A dum bus between the two top buses would cut it at a 3.85 um channel (159 um2 a site), and the band-pass layout must count it. Their capacitance from the high-pass nodes to vss and the substrate is larger, and with both arrays extracted the band-pass misses its midband gain row.

In SPICE the top plate comes first, and each capacitor is one kit device line with its unit count as m. At most 400 active units are drawn.

One 10 um unit with a full-length strap over a via3 column down its middle was extracted with `signoff extract` before any array was drawn. Magic gave 1.61 fF of top-to-bottom coupling beside the 206.0 fF device (+0.78 %), nearly all of it met4 over the met3 plate. With the column cut to three via3 at the top edge, the coupling fell to 0.29 fF (+0.14 %), and with one via3 to 0.16 fF (+0.08 %), so the array uses three. The bottom plate of that unit extracted 3.17 fF to the substrate.

## Layout checks

Magic's extraction with R and C can see neither a missing guard ring nor a broken common centroid, so `python -m renlet.checks MANIFEST` proves both on the GDS with KLayout's Python module. `make views` writes the manifest, build/primitives/layout_checks.json, in which each cell declares its rings and its centroid groups, and `make check-layout` runs every check on every cell that declares one.

| Check | Method | Fails when |
|---|---|---|
| Ring closure | the ring's tap of its kind is merged, and the polygon whose bounding box is the declared outer box is taken | no such polygon, a hole count other than one, a gate (poly over diff) across the ring, or a gate count in the hole other than declared |
| Centroid | the cell is extracted flat with KLayout's netlist extractor, one device for each gate finger or MIM unit. A transistor joins the group whose net is on its source or its drain, and a MIM unit the group whose top and bottom plate nets are its own | a group's device count or W and L differ from the declaration, a device touches two group nets or none without being a dummy, a group is empty, two groups' centroids (weighted by W L) differ by more than 5 nm in x or y, or a group is not symmetric about the common centre |

Both fail on a missing or unreadable manifest or GDS, a missing layer, a garbled declaration and a cell that declares neither rings nor groups. Cells without a declaration are printed as not checked. KLayout names source and drain by geometry, so the centroid check never asks which terminal is the drain, and its tests hold a mirrored unit. A group is symmetric when a mirror about the vertical or horizontal line through the common centre, or the point reflection through it, maps its devices onto themselves, and a mirror that moves no device does not count. The ring check reads the tap only, so it proves neither the li1 and met1 over the ring nor its tie to the net, which LVS holds.

## Sign-off of the gallery

signoff/primitives.toml includes signoff/primitives.limits.toml, the locked limits of the primitives.

| Cell | Kind | Size | Ring |
|---|---|---|---|
| nfet_w2_l1_f4_ring | nfet_01v8, 4 fingers | W 2 um, L 1 um | ptap on b |
| pfet_w2_l1_f4_ring | pfet_01v8, 4 fingers | W 2 um, L 1 um | ntap on b |
| nfet_mirror_1to4_w2_l2 | nfet_01v8 mirror 1:4, run at 100 nA | units of 2 x 2 um / 2 um | ptap on rail |
| pfet_mirror_2to3_w2_l2 | pfet_01v8 mirror 2:3, run at 1 uA | units of 2 x 2 um / 2 um | ntap on rail |
| nfet_pair_4_w2_l1 | nfet_01v8 pair, ABBA ABBA, run at 1 uA tail | 4 units a side of 2 x 2 um / 1 um | ptap on body |
| pfet_pair_4_w2_l1_r2 | pfet_01v8 pair, ABBA over BAAB, run at 1 uA tail | 4 units a side of 2 x 2 um / 1 um | ntap on body |
| mim_16_w10_l10 | one capacitor of 16 units in a 4 by 4 grid, 20 dummies | 10 um by 10 um units | none |
| mim_8to8_w10_l10 | 1:1 split, 8 and 8 units in a 4 by 4 grid, 20 dummies | 10 um by 10 um units | none |
| mim_4to8_w10_l10 | 1:2 split, 4 and 8 units in a 3 by 4 grid, 18 dummies | 10 um by 10 um units | none |

The testbench benches/primitives/fet.sp measures fet.id_ratio, the drain current of each extracted transistor (the ringed ones too) over that of a kit device line of the same W, L and fingers in the same deck, at 0.9 V gate and drain, over the 11 corners. benches/primitives/mirror.sp measures mirror.ratio_err_pct, the signed error of each mirror's output current against its ratio, with the input at its design current and the output held at the input's voltage by a unity VCVS through a 0 V ammeter. benches/primitives/pair.sp measures pair.offset_uv, the differential input at which the two drain currents of each pair cross, with an ideal 1 uA tail, both inputs about 0.9 V and both drains held at one voltage (1.2 V for the nfet pair, 0.5 V for the pfet pair), swept over plus and minus 2 mV in 4 uV steps. The kit's devices carry no mismatch in this bench, so the offset is the layout's own. benches/primitives/mim.sp drives one capacitor's top plate with 1 V AC at 1 kHz while every other port sits at AC ground through a 0 V source, and reads the plate-to-plate capacitance from the current into the bottom plate. mim.c_err_pct compares it with the unit count times a kit unit measured the same way in the same deck, and mim.ratio_err_pct compares the two capacitors of a split array with the drawn ratio. The mirrors and the pairs are extracted with parasitics = "rc", so that wiring resistance counts. tests/test_ring_mirror.py runs the bench's method on kit devices with the drawn ratios (0 %) and with one output finger more and one fewer (+12.5 % and -12.5 % for 1:4, +16.7 % and -16.7 % for 2:3), and tests/test_pair.py runs the pair bench's method on kit devices with a 1 mV source in series with one gate, which must read -1000 uV (and +500 uV for -0.5 mV). tests/test_mim.py runs the MIM bench on kit units with one unit more and one fewer than drawn in either capacitor (+6.25 %, +12.5 % and -6.25 % in c_err_pct, +12.5 % and -11.1 % in ratio_err_pct), and with a 50 fF capacitor from a top plate to dum, which must not count.

`signoff run signoff/primitives.toml` ends in SIGNOFF PASS since step 5 of the plan. In its run on 2026-12-25 at step 5, over the 11 corners (the MIM rows from the run of 2026-12-25 at step 7a, after the buses moved):

| Figure | Worst | Where | Limit |
|---|---|---|---|
| fet.id_ratio | 1.000 | every corner | 0.97 to 1.03 |
| mirror.ratio_err_pct | +0.0195 % | pfet 2:3 at ff_0 | -1 % to +1 % |
| pair.offset_uv | -0.88 uV | one-row nfet pair at fs_70 | -100 uV to +100 uV |
| mim.c_err_pct | +0.229 % | 16 units at tt_27 | -2 % to +2 % |
| mim.ratio_err_pct | +0.0033 % | 1:1 at tt_27 | -0.5 % to +0.5 % |

The mirror and pair errors come from wiring resistance alone, because the schematic is exact, the kit's devices carry no mismatch here, and the mirror's output is held at the input's voltage. They say nothing of mismatch or of a mirror's output conductance at another drain voltage. The MIM error is the coupling that Magic extracts beside the units, about 0.2 % of each. The locked corners leave the capacitors typical, so the MIM, mirror and pair benches were also run outside CI with `signoff sim` on a scratch configuration at tt_27 with cap and res low and with both high, at ss_0 and 1.62 V with both high, and at ff_70 and 1.62 V with both low. The worst figures there were +0.262 % and +0.0038 % for the MIM rows (cap low, at step 7a), +0.019 % for the mirrors and -0.88 uV for the pairs. The mirror and pair benches also ran at ss_0, sf_0, fs_0 and ff_70 with 1.62 V through `signoff sim --at vdd=1.62`, with at most +0.019 % and -0.88 uV.

Two [[fault]] entries rebuild the views from a patched copy and expect `make check-layout` to fail. tests/faults/delete_guard_ring_segment.patch leaves the right-hand segment out of every ring, and the check must print "is open". tests/faults/break_centroid.patch places the pair's units AABB in place of ABBA, and the check must print "centroids differ". It is the one-row nfet pair that fails, with its centroids 5.2 um apart. The two-row pfet pair becomes AABB over BBAA, which is a cross-coupled placement with one centroid, so the check passes it. tests/faults/short_mim_plate.patch joins the met4 strap of the first active unit of every array to its own bottom plate through a via3 on a met3 patch, and lvs must fail.

## The transconductor

The first block is the linearised nfet transconductor, an offset-pair triplet in renlet/blocks/transconductor.py, with three degenerated forms described beside it (split-tail, stacked and servoed triode). Its page is [Transconductor](doc/transconductor.md). `make views` writes the schematics to build/transconductor, and the committed copies in views/transconductor are held equal to them by a `[[rebuilt]]` entry. The benches in benches/transconductor run the cell at the three bias currents of the band-pass with the band-pass's vcm, both read from the sizing study's parameter file (see The sizing study). signoff/transconductor.toml holds them over 15 corners and 40 mismatch samples to the locked limits in signoff/transconductor.limits.toml, and to the project's own rows for the high-pass currents, the second harmonic and the rival forms in signoff/transconductor.own.toml. The configuration sets gmin to 1e-15 S, as the band-pass's does, because ngspice's default of 1 pS across every junction is no small term at nanoamperes. The follower, bias and gallery configurations still run at the default until their ladders are recounted. The cell has no layout yet, so its rows are held on the schematic and its layout items are pending.

The servoed-triode form (gm_servo, with gm_servo_h1 and gm_servo_h2 for the high-pass currents) is the third recorded attempt at a cell with a degeneration device. signoff/servo.toml holds it to the same rows with the benches in benches/servo, and `make attempts` runs it. CI does not, because its long triode stacks make the run slow (445 s on 8 cores on 2026-12-25), and the form is not the product: its misses stand in signoff/pending under servo:spec:* and renlet:fault:short_degeneration.

## The followers

The low-pass follower, the high-pass follower and the output buffer are five-transistor OTAs with nfet inputs in renlet/blocks/follower.py, used in unity gain. Their page is [Followers](doc/follower.md). `make views` writes their schematics to build/follower, and a `[[rebuilt]]` entry holds the committed copies in views/follower equal to them. signoff/follower.toml runs the benches in benches/follower over 15 corners and 40 mismatch samples against signoff/follower.limits.toml, the project's own limits from the sizing study, with vcm and each cell's bias current from the study's parameter file. The cells have no layout yet.

## The bias branches

`bias_branches` in renlet/blocks/bias.py copies the PTAT reference on ibias into every cell's bias pin: an nfet reference, one nfet branch into a pfet master diode, and eight pfet outputs on its gate line, each a series ladder of identical units near strong inversion. Its page is [Bias branches](doc/bias.md). `make views` writes build/bias/bias_branches.spice, a `[[rebuilt]]` entry holds views/bias equal to it, and signoff/bias.toml runs benches/bias over 15 corners and 40 mismatch samples with the project's own limits in signoff/bias.limits.toml. The reference current and every output's design current come from the study's parameter file, in the description (renlet/blocks/bias.py) and in the benches alike. The cell has no layout yet, so its rows are held on the schematic.

## The band-pass

`EmgBandpass` in renlet/blocks/bandpass.py places the low-pass (gm1, the two gm2 cells, C1, C2 and its follower), the high-pass (C1, C2, gm1, gm2 and its follower), the output buffer and the bias branches, with the ports vdd, vss, ibias, vcm, vin and vout. The five transconductors are gm_triplet at the study's currents, and the capacitors are the two MIM arrays that the layout will draw, mim_89to32_w10_l10 and mim_78to78_w10_l10, with their dummies on vss. Its page is [emg_bandpass](doc/emg_bandpass.md). `make views` writes build/bandpass/emg_bandpass.spice, which holds the subcircuit of every cell it places, and then `python -m renlet.blocks.nodeset` solves the benches' circuit once at tt_27 and writes build/bandpass/emg_bandpass.nodeset. `[[rebuilt]]` entries hold views/bandpass and benches/bandpass/emg_bandpass.nodeset equal to them.

signoff/bandpass.toml includes the locked signoff/bandpass.limits.toml and the project's own rows in signoff/bandpass.own.toml (the vout load cases, ibias at 0.98 and 1.02, and the harmonics and noise as measured rows), and runs the benches in benches/bandpass (ac, load, thd, dr, op and psrr) over the 11 corners and 40 samples with gmin at 1e-15. Each bench starts from the stored operating point, which the configuration includes together with the study's parameter file. tests/test_bandpass_methods.py checks every method of those benches on stand-in cells with hand-worked answers, and tests/test_bandpass.py checks the description, the parameter file and the stored operating point. The block has no layout yet, so every row is held on the schematic, and the thd rows miss: the figures and what is open are on its page.

`python doc/emg_bandpass_gain.py` redraws doc/emg_bandpass_gain.png from ac sweeps of build/bandpass/emg_bandpass.spice at three corners, one ngspice run each in build/doc/gain.

## The sizing study

`make sizing` runs `python -m renlet.sizing`, which carries the thesis's Sallen-Key equations to the gm-C band-pass: section frequencies, MIM unit counts, transconductances with the transconductor's input capacitance and gm bandwidth in the network, bias currents, the sensitivity of each corner to each cell's current, the mismatch of the bias branches on both of the kit's model sets, vcm, the corner budget, linearity, noise, dynamic range and the block's area forecast. It prints each step as it runs and writes [Band-pass sizing](doc/sizing.md), which also tells you how to change a target. The MIM spread comes from the kit's parameter files, and the slope factors from an ngspice probe of the kit's devices at the eleven corners and the four 1.62 V crossings, one ngspice run per corner in build/sizing/probe. vcm comes from `renlet/sizing/window.py`, which sweeps vcm on each cell's own schematic at the 15 corners and finds where every device that must stay saturated keeps 100 mV (`python -m renlet.sizing.window NA...` runs it on gm_triplet alone). The run takes about two minutes on 8 cores.

tests/test_sizing.py holds each figure against a hand calculation, and tests/test_sizing_spice.py holds the cascade's corners, its noise, its HD3 and the MIM spread against ngspice runs of the decks in tests/cases. tests/test_sizing_window.py holds the window probe against the transconductor's op bench, and tests/test_sizing_mismatch.py the predicted mismatch of a bias branch against a 200-sample ngspice run on each model set. tests/test_sizing.py::test_report_is_current runs the study and fails while doc/sizing.md differs from what it writes.

The study also writes renlet/sizing/bandpass_params.spice, one `.param` a line: vcm, the PTAT reference I27, the bias current at 27 C of each output of the bias branches, the MIM unit counts of the capacitors, the section transconductances and the nominal corners. It is the one place where these numbers are kept. renlet.sizing.params reads it for the band-pass and bias descriptions, and every configuration that simulates a cell of the band-pass includes it under `[spice]`, so the benches use its names (vcm, iref, ib_gm1l and on) and type none of its values. tests/test_sizing.py::test_parameters_are_current writes a fresh copy from the study to build/sizing/bandpass_params.spice and fails while the committed file differs, and a `[[rebuilt]]` entry of signoff/bandpass.toml holds the two equal, so run `make test` before `make signoff`.

## CI

`.ci/run` installs make from Debian's packages, checks that the tools above are on the machine, and runs `make test`, `make views`, `make check-layout` on the unpatched cells and then `make signoff`, which signs off signoff/primitives.toml, signoff/transconductor.toml, signoff/follower.toml, signoff/bias.toml and signoff/bandpass.toml. It fails when a layout check fails or a sign-off ends in FAIL or ERROR, and it passes with an empty HOME.

The times below come from `HOME=$(mktemp -d) CI=true bash .ci/run` on a fresh clone of main with the locked limits beside it, on an 8-core machine on 2026-12-25. At step 7a the unit tests take about two thirds of it (5 min 22 s on 8 cores, 18 min 1 s on 2), because the sizing study probes the kit and every cell's vcm window at 15 corners and the tests check the window probe against the op bench and the mismatch model against 200-sample runs. The spec check of the follower took 7 s on 8 cores (24 s on 2) and that of the bias branches 92 s (194 s on 2). At step 7b the band-pass's spec check took 689 s on 2 cores, and 199 s on 8, which brings a 2-core run to 42 min 10 s against the 45 minutes that CI may take, so a later step that adds simulation to CI must cut counts first. The 2-core run of step 7b was taken on the commit that added the band-pass, before the commit that changed only its documents and the pending list. Step 3 was not timed on 2 cores. At step 7c the transconductor's spec check, which gained the hd bench, took 276 s on 2 cores and the band-pass's 714 s, and the 2-core run again came to 42 min 10 s, 2 min 50 s under the limit. It was taken on the commit that added the degenerated form, before the commit that gave these times. The slow benches of that form are in signoff/servo.toml, which CI does not run.

| Step of the plan | `.ci/run`, 8 cores | `.ci/run` under `taskset -c 0,1` | `make test` under `taskset -c 0,1` |
|---|---|---|---|
| 2, the sizing study | 53 s | 2 min 7 s | 96 s |
| 3, guard rings and mirrors | 68 s | not timed | not timed |
| 5, the pair and MIM arrays (the gallery signed off) | 98 s | 2 min 52 s | 112 s |
| 6, the transconductor's schematic | 2 min 40 s | 6 min 18 s | 120 s |
| 7a, the bias branches, followers and buffer, and the mended sizing study | 9 min 2 s | 27 min 17 s | 18 min 1 s of pytest |
| 7b, the band-pass schematic against every row | 14 min 24 s | 42 min 10 s | 18 min 35 s of pytest |
| 7c, the degenerated transconductor attempt, HD2 rows and gmin in the transconductor configuration | 14 min 54 s | 42 min 10 s | 18 min 1 s of pytest |
