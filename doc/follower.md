# Followers

The band-pass has three unity-gain buffers: the low-pass follower (follower_lp), the high-pass follower (follower_hp) and the output buffer (buffer_out), which drives vout outside both filter loops. Each is a five-transistor OTA with its inverting input tied to its output. An nfet pair takes the inputs, a pfet mirror loads it, and an nfet tail sinks four times the current that enters the bias pin, which is copied from a diode-connected nfet inside the cell. The bias block can therefore feed the followers and the transconductors in the same way. The input pair and the tail are self-cascodes, which raise the open-loop gain and make the tail copy its reference although their drains sit at different voltages. The cells are schematics for now, and their layout comes in a later step of the plan.

The cells are described in renlet/blocks/follower.py (Follower, FOLLOWERS) and written to build/follower by `python -m renlet.blocks.gallery`, which `make views` runs. The committed copies in views/follower must equal them, and the sign-off configuration checks that they do. `Follower.saturated()` lists each device that must stay saturated as a label with the nets across it, and `Follower.gate_area_um2()` gives the drawn gate area.

## Ports

| Port | Use |
|---|---|
| inp | input, biased at vcm (0.82 V) |
| inn | inverting input, tied to out by the band-pass and by the testbenches |
| out | output |
| bias | PTAT current into the cell's reference diode, a quarter of the tail current |
| vdd, vss | 1.8 V and ground (vss is also the body of the nfets) |

The ports are those of the transconductor. vcm is taken by the sizing study from the common window of all the cells at the 15 corners. The bias currents also come from the sizing study and scale with temperature as I = I27 (T + 273.15) / 300.15 K.

| Cell | Load | Bias pin at 27 C | Tail at 27 C |
|---|---|---|---|
| follower_lp | 35.41 pF | 136.383 nA | 545.53 nA |
| follower_hp | 1 pF | 3.852 nA | 15.41 nA |
| buffer_out | 21 pF with 10 MOhm to vcm | 80.883 nA | 323.53 nA |

The low-pass follower drives the low-pass C1 of 89 units, the high-pass C1 of 78 units and 1 pF of wiring. The high-pass follower drives its wiring alone, and the output buffer drives the rated vout load (20 pF with 10 MOhm to vcm) and 1 pF of wiring.

The study sizes a follower's tail as 2 n UT gm with n = 1.58, where gm gives 30 kHz of gain-bandwidth into the load. Its first estimate took n = 1.210, and the first sign-off run of the followers at those currents gave only 24.0 kHz to 24.8 kHz of gain-bandwidth at fs_0_1v62. The kit's nfet_01v8 at the follower's operating point (gate at vcm, source a gate voltage below it, body at vss) has Id / (gm UT) of 1.40 to 1.44, so the input pair fell 14 % to 16 % short of its gm. Between 25 % and 30 % more current brought the gain-bandwidth to 30 kHz, and n = 1.58 puts each tail 30.6 % above the first estimate for the same load. The tail of follower_lp has grown by more than that (from 391.19 nA) because its load has also grown from 33.14 pF.

## Sizes

A self-cascode is written upper over lower. Both devices share the gate, the lower one sets the current, and the upper one holds its drain.

| Devices | follower_lp and buffer_out | follower_hp |
|---|---|---|
| input pair, nfet_01v8 self-cascode | 20/0.5 over 10/1, 4 units a side | 8/1 over 4/2, 4 units a side |
| load mirror, pfet_01v8 | 20/1, 4 units a side | 4/4, 4 units a side |
| reference and tail, nfet_01v8 self-cascode | 16/0.5 over 4/2, 1 unit and 4 units | 2/1 over 1/8, 1 unit and 4 units |
| gate area, W x L over all fingers | 400 um2 | 306 um2 |

The three cells hold 1,106 um2 of gate, against the plan's 5,000 um2 of layout for all three. follower_lp and buffer_out have the same devices and differ only in their bias current. The loads of follower_lp and buffer_out are wide for their current (W/L 80 a side), so that their gate voltage stays low, because the diode-side input's drain hangs one pfet gate voltage below vdd.

The high-pass load is larger than its current needs, because the pfet mirror sets most of the offset at 7.7 nA a side (at 27 C). In trial runs of the same benches at the first estimate's currents (11.80 nA of tail) and vcm of 0.87 V, 4/1 and 4/2 loads (with 8/0.5 upper input devices) gave offsets of 7.8 mV and 5.2 mV. The 4/4 loads brought it to 3.6 mV at the cost of about 1 kHz of gain-bandwidth.

## Figures

The figures below are from `signoff run signoff/follower.toml` on 2026-12-25, on the schematic, at the 15 corners of the configuration, eleven at 1.8 V and four at 1.62 V (ss_0_1v62, sf_0_1v62, fs_0_1v62 and ff_70_1v62), and over 40 mismatch samples at tt_27 for the offset. Each figure is the worst over the corners, with its corner in parentheses. The run ended in SIGNOFF OPEN. Every row is met on the schematic and is held pending only because the cells have no layout yet. The kit's binned models and the crossings with the capacitor and resistor corners were not run.

| Row | Limit | follower_lp | follower_hp | buffer_out | Status |
|---|---|---|---|---|---|
| open-loop gain at DC | at least 40 dB | 46.17 dB (ff_70_1v62) | 51.46 dB (ff_70_1v62) | 46.15 dB (ff_70_1v62) | met on the schematic |
| gain-bandwidth into the load | at least 30 kHz | 31.21 kHz (fs_0_1v62) | 30.92 kHz (fs_0_1v62) | 31.85 kHz (fs_0_1v62) | met on the schematic |
| phase margin into the load | at least 60 deg | 89.45 deg (sf_0) | 74.55 deg (ss_0) | 90.36 deg (sf_0) | met on the schematic |
| THD at 490 Hz, 200 mVpp out | at most -60 dB | -80.17 dB (sf_0_1v62) | -79.04 dB (fs_0_1v62) | -76.33 dB (fs_0) | met on the schematic |
| headroom, input at vcm +- 170 mV | at least 100 mV | 122.7 mV (fs_0_1v62) | 189.1 mV (fs_0_1v62) | 139.3 mV (fs_0_1v62) | met on the schematic |
| output offset, mean +- 3 sigma | within +-28.5 mV | -1.93 mV to +3.09 mV (tt_27) | -2.79 mV to +3.65 mV (tt_27) | -1.77 mV to +3.50 mV (tt_27) | met on the schematic |
| supply current, bias included | at most 818.6, 23.12 and 485.5 nA | 778.1 nA (sf_70) | 22.05 nA (sf_70) | 462.0 nA (sf_70) | met on the schematic |

Gain-bandwidth has the least margin of any row, 3.1 % in follower_hp. The offset limit is the room that the sizing study leaves between vcm and the nearer edge of the cells' common window, because a follower's offset moves the DC level of the cells behind it. The supply limits are the study's tail and bias currents at 70 C plus 5 %.

The gain row is the cell's own gain. For buffer_out it is taken into 21 pF alone, and the ac bench prints the gain into the whole rated load beside it as ac.gain_db_out_loaded, 31.02 dB at its worst corner (fs_0_1v62) in the same run. A load of 10 MOhm caps that gain at gm x 10 MOhm, whatever the cell's own gain. At that corner the buffer's output therefore sits 2.7 % (0.24 dB) below its input into the rated load.

The least drain-source voltages of the devices at fs_0_1v62, where the headroom of each cell is set, are these. They are printed by the op bench in the same run.

| Device | follower_lp | follower_hp | buffer_out |
|---|---|---|---|
| diode-side input (in1) | 390.1 mV | 345.7 mV | 399.7 mV |
| output-side input (in2) | 527.9 mV | 461.3 mV | 515.4 mV |
| tail | 122.7 mV | 189.1 mV | 139.3 mV |
| reference | 565.8 mV | 518.6 mV | 545.5 mV |
| load diode and output (load1, load2) | 827.8 mV and 630.9 mV | 807.5 mV and 630.4 mV | 799.6 mV and 634.6 mV |

The tail runs short in all three cells at fs_0_1v62 with the input at vcm - 170 mV. The diode-side input comes closest at sf_0_1v62 with the input at vcm + 170 mV, where it keeps 257.9 mV, 220.3 mV and 267.5 mV (follower_lp, follower_hp and buffer_out).

## Open problems

The rows above are held on the schematic until the cells are laid out, extracted and run again.

A probe outside the configuration, made at the first estimate's currents and vcm of 0.87 V and not checked on a stand-in, gave 135 fF on inp of follower_lp and 103 fF on inp of follower_hp at 1 kHz in unity gain at tt_27. It has not been repeated at the present currents, and the sizing network does not count the followers' input capacitance yet.

## Benches

| Bench | Figures |
|---|---|
| benches/follower/ac.sp | open-loop gain at 0.1 Hz, unity-gain frequency and phase margin into the load, and the buffer's gain into its whole load |
| benches/follower/thd.sp | THD over harmonics 2 to 10 at 490 Hz and 200 mVpp out, and the output swing |
| benches/follower/op.sp | least drain-source voltage of each saturated device at vcm - 170 mV and vcm + 170 mV (with each device's figure printed), supply current, output offset |

Each bench runs the three cells side by side, each into its own load and fed from an ideal PTAT bias, and keeps its currents and vcm in one .param line. The ac bench closes each loop at DC through a buffered RC of 1 GOhm and 1 F from the output to inn, so the loop is open at all the frequencies that are measured. The thd bench drives the followers with 100 mV peak and the buffer with 103.5 mV peak to make up for the buffer's loaded gain. It settles for four periods and projects four whole periods, sampled in 4,000 equal steps, onto each harmonic. In the run above, the followers' outputs carry 199.0 mVpp to 199.6 mVpp and the buffer's output 201.3 mVpp to 201.5 mVpp.

tests/test_follower.py runs each bench on stand-in cells from benches/methods whose answers are worked by hand, with different values in each of the three cells so that a swapped figure is caught.

| Stand-in | Checks |
|---|---|
| follower_onepole.sp | g into r and the bench's load: gain at DC g r, unity-gain frequency sqrt((g r)^2 - 1) / (2 pi r C) and its phase margin, and the buffer's loaded gain 20 log10(5) below its own |
| follower_twopole.sp | a second pole inside: unity-gain frequency and phase margin (50.1 deg to 69.6 deg) against a bisection of the same transfer function |
| follower_poly.sp | square and cubic terms: THD of -52.11 dB, -60.00 dB and -50.91 dB (the buffer at 103.5 mV peak), and below -120 dB with neither term |
| follower_levels.sp | inner nets at set levels: headroom on the tail at the lower step, on the diode-side input at the upper step and on the reference, each device's least voltage, offsets of +2 mV, -3 mV and +0.7 mV, and the supply current |

A stand-in whose gain never reaches unity, and the op bench on a stand-in without the inner nets, must end in an ngspice error, so neither can print a figure. The test also holds each cell's netlist (mult equal to m, the ports, the tail at four times the reference), the op bench's probes against `saturated()`, and the description's refusals of a wrong device kind, a count below one or not whole, and a bad cell name.
