Review table
============

Each finding of the design review of the architecture has one row here, from the first review (R1 to R9), the second review (S1 to S3), the probes and third review (P1, P2 and F1 to F5), the probes of the transconductor (P3 and P4), the probes of the landed cells (Q1 to Q5), the fourth review (G1 to G6), the probes of the bias branches and followers (J1 to J6), the fifth review (V1 to V5), the band-pass deck written for the review (W1 to W3) the review of the servoed triode (K1 to K8) and a probe of the documents (M1). Severity is high where the fault would let a block that misses its specification sign off, medium where a row would fail late and low otherwise, and a row stays open until the step of the plan named in its last column has landed.

.. list-table::
   :header-rows: 1
   :widths: 16 27 7 27 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1, corners leave their windows at the cap corners
     - With the sections at exactly 200 Hz and 1200 Hz and gm budgeted at +-7 %, cap_low (12.7 % low) takes f_high to 1508 Hz against 1440 Hz, and cap_high (13.6 % high) takes f_low to 158 Hz against 160 Hz.
     - high
     - The cascade's corners are centred near 195 Hz and 1172 Hz with the shares of F4, MIM units are 10 um or more, and ``make crossings`` crosses every process with cap low and cap high.
     - Covered for the sizing by ``tests/test_sizing_spice.py::test_cap_spread_against_kit_simulation`` and ``tests/test_sizing.py::test_section_frequencies_centre_the_corners``. The crossing study (``make crossings``, step 12) is open.
   * - R2, no headroom at vcm = 0.9 V
     - An nfet-input pair with diode-connected degeneration and its inputs at 0.8 V leaves its tail node between -28 mV and +81 mV at ss_0 for W/L from 1 to 100, below the 94 mV (4 UT) that a weak-inversion sink needs.
     - medium
     - vcm is a sized port and the inputs are nfets. Every current source keeps 4 UT at ss_0, fs_0 and 1.62 V with the inputs at vcm +- the peak of the 1 % THD point, and F1 widens the row to every saturated device.
     - Covered for the sizing by ``tests/test_sizing.py::test_vcm_window`` and ``test_vcm_window_takes_the_worst_corner``, with the study's own vcm bounds from a kit probe at every corner and at ss_0, sf_0, fs_0 and ff_70 with 1.62 V. In ``signoff run signoff/transconductor.toml`` at step 6 the chosen cell's headroom row was met on the schematic with 104.5 mV at sf_0 and 1.62 V. The layout's row is open.
   * - R3, noise, linearity and dynamic range budgets disagreed
     - A cell with -50 dB of HD3 at 100 mV needs a linear range of 0.51 V and has a noise excess of 10 to 20, which gives 210 uV to 320 uV of output noise against 150 uV and 47 dB of dynamic range against the 50 dB row.
     - medium
     - Linearity is set from the filter, with a linear range near 0.25 V. The filter must reach -46 dB at 200 mVpp and 1 % THD at 290 mVpp or more, the capacitors are doubled to 56 pF, and noise is budgeted as 2nL times a resistor's.
     - Covered for the sizing by ``tests/test_sizing_spice.py::test_resistor_cascade_noise_against_ngspice`` and ``test_hd3_against_transient``, and ``tests/test_sizing.py::test_noise_budget`` and ``test_thd_target``. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b the dr row was met on the schematic with 55.18 dB at worst (fs_70), from 104.8 uV to 123.1 uV of output noise and a swing at 1 % THD of 192.7 mVpp to 204.5 mVpp, which falls short of the 290 mVpp of the fix. The thd row missed with -39.62 dB at fs_0 (7 of 11 corners) and -39.29 dB over 40 samples (26 of them), and HD2 sets it (W1). ``tests/test_bandpass_methods.py::test_thd_method`` holds THD, HD2 and HD3 against a source with known quadratic and cubic terms, and the dr bench's noise is held against kT/C shaped by a 300 Hz corner in the same file. The thd rows (steps 7c and 8, see W1) and the layout's rows are open.
   * - R4, output conductance eats the midband gain
     - nfet_01v8 at L = 4 um and 10 nA has an Early voltage of 8 V to 10 V, so with a 0.51 V linear range gm/go is about 26, the midband gain is -1.61 dB against -1.5 dB and f_high moves to 1335 Hz.
     - medium
     - gm/go is budgeted at 100 or more at every corner, go is carried in the sizing model, and the linear range is kept no larger than the filter needs.
     - Covered for the sizing by ``tests/test_sizing.py::test_output_conductance_lowers_gain``. In ``signoff run signoff/transconductor.toml`` at step 6 gm over go was 121 at least (sf_70), met on the schematic. The layout's row is open.
   * - R5, PTAT bias does not hold a pfet's gm
     - Under a PTAT current the gm of a 4/4 pfet_01v8 moves from 7 % low to 12 % high between 0 C and 70 C, while nfet_01v8 stays within 0.5 % at all fifteen process and temperature points.
     - medium
     - The devices that set gm are nfets, and pfets serve only as loads and mirrors.
     - In ``signoff run signoff/transconductor.toml`` at step 6 the chosen cell's gm stayed within -0.85 % and +0.84 % of its tt_27 value at 15 corners, met on the schematic. The layout's row is open.
   * - R6, Magic counts met4 over the MIM plate
     - A 20 um unit with met4 over its plate extracts 33.9 fF of met4 to met3 coupling beside the device (84.03 aF/um2 in the Magic tech file), which is 4.2 % high against the +-2 % of mim.c_err_pct.
     - medium
     - Each top plate is reached by a narrow met4 strap over one via3 column, no other wire crosses a plate, and a one-unit array is extracted with ``signoff extract`` before any larger array is drawn.
     - One 10 um unit extracted with ``signoff extract`` gave 1.61 fF (+0.78 %) with a strap down the whole plate and 0.29 fF (+0.14 %) with a column of three via3 at its top edge, which the arrays use. In ``signoff run signoff/primitives.toml`` at step 5 the worst mim.c_err_pct was +0.233 % and the worst mim.ratio_err_pct +0.040 % over the 11 corners, and +0.266 % and +0.046 % at cap low outside CI.
   * - R7, the centroid check would misgroup devices
     - KLayout names source and drain by geometry, so the mirrored fingers of a correct ABBA pair land in a group keyed on the tail net with a centroid one finger pitch off, and an empty group from a wrong layer would pass.
     - high
     - Devices are grouped by declared group nets on either terminal and declared common nets are ignored. The check fails on a missing, duplicated, wrongly sized or unassigned device and on an empty group.
     - ``tests/test_centroid_check.py`` holds a mirrored unit, an empty group, a missing and an extra device, a device on two group nets and one on none, both orders of two unequal centroids and a group with an equal centroid that is not symmetric (step 4). The fault break_centroid shows that the check rejects an AABB pair.
   * - R8, CI would overrun 60 minutes on 2 cores
     - The plan's figures give about 76 CPU minutes for the band-pass benches (44 of them in the 1 % THD search) and about 15 for faults and re-extraction, which with DRC, LVS, the gallery and the tests comes to 58 to 70 minutes on 2 cores.
     - low
     - The 1 % THD search is seeded from the THD at 200 mVpp and confirmed by at most 3 transients, a THD transient settles for a counted 8 ms and measures 4 periods, and CI is budgeted at 90 CPU minutes.
     - ``.ci/run`` is timed under ``taskset -c 0,1`` at steps 1, 7b, 9, 13 and 14 (V4) and must stay within 45 minutes. At step 7b the whole band-pass sign-off took 22 CPU minutes (4 min 2 s on 6 cores) in ``signoff run signoff/bandpass.toml`` on 2026-12-25, against about 76 CPU minutes in the plan's figures, with every bench starting from a stored operating point (W3) and a 1 % search of at most 5 transients (G4). The 2-core time of step 7b is given in Renlet, section CI, beside those of the earlier steps. The timed runs at steps 9, 13 and 14 are open.
   * - R9, three steps were larger than one issue
     - The whole band-pass layout (about 270 MIM units, five transconductors, the followers, the bias and the rings) with its DRC and LVS iterations and a 20-minute sign-off, or five faults with the crossings and 200 samples, cannot fit in three hours.
     - low
     - The work is split into one cell or one array an issue (steps 6 to 12), and ``signoff run --only`` and ``signoff sim --corner tt_27`` are used while working.
     - The order of work itself, in which each of steps 6 to 12 lands as one issue. Open until step 12.
   * - S1, CI never runs the layout checks on the shipped cells
     - A floorplan change opens a guard ring or shifts one pair unit, and DRC, LVS and every row still pass, because mismatch samples hold no layout gradient and the ``[[fault]]`` entries only show that the checks reject a patched copy.
     - high
     - ``.ci/run`` builds every view and runs ``make check-layout`` on every unpatched cell that declares a ring or a centroid before ``make signoff``, and it fails when any check fails.
     - ``.ci/run`` runs ``make check-layout`` after ``make views``, and the ring and centroid checks in it hold every shipped cell that declares a ring or centroid groups (steps 3 and 4, tests in ``tests/test_ring_check.py``, ``tests/test_centroid_check.py`` and ``tests/test_ring_mirror.py``). The faults delete_guard_ring_segment and break_centroid show that the checks reject an open ring and an AABB pair.
   * - S2, the corner budget left nothing for the reference current
     - Stacking cap_high, gm 4 % low and mismatch 3 % low put the upper corner at 961.5 Hz against 960 Hz, and a reference only 2 % low takes it to 942 Hz with every bench green, because every bench feeds an exact PTAT current.
     - high
     - ibias is rated at +-2 % untrimmed and the AC bench runs at both ends of that rating. The bias trim DAC must span -14.4 % to +15.9 % of nominal current in steps of 2 % or finer, and the shares are those of F4.
     - Covered for the sizing by ``tests/test_sizing.py::test_stacked_edges`` and ``test_stacked_edge_just_past_fails``. At step 7b the band-pass load bench runs ibias at 0.98 and 1.02 in rows of the project's own (``signoff/bandpass.own.toml``), and in ``signoff run signoff/bandpass.toml`` on 2026-12-25 f_low came to 179.17 Hz to 182.67 Hz at 0.98 and 186.50 Hz to 190.11 Hz at 1.02 over the 11 corners, and f_high to 1111.9 Hz to 1136.8 Hz and 1154.9 Hz to 1181.3 Hz, all inside their windows. ``tests/test_bandpass_methods.py::test_ac_method_follows_ibias`` checks those cases on a stand-in whose gm follows ibias. Because the corners sit below the study's (W2), a run of the ac and load benches outside CI at the crossings on 2026-12-25 put f_low at 158.50 Hz (fs_0) and 158.67 Hz (ss_0) with cap high and ibias 2 % low, under 160 Hz. The recentring belongs to step 8 and the full crossing study to step 15, with the pending rows renlet:bandpass_crossing_cap_high, renlet:bandpass_study_corners and renlet:trim_dac. Open.
   * - S3, the load on vout was never defined
     - A follower of 0.19 uS meets 30 kHz into the 1 pF inside the block, but into a 20 pF ADC input its bandwidth falls to about 1.4 kHz, which inside the high-pass loop drops the midband gain to about -2.1 dB (arithmetic, not simulated).
     - high
     - vout is rated into at most 20 pF in parallel with at least 10 MOhm to vcm, every band-pass bench carries that load, and the output buffer of F2 is sized for 3.77 uS (30 kHz into 20 pF).
     - At step 7b every band-pass bench loads vout with 20 pF in parallel with 10 MOhm to vcm. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 the load bench also ran vout unloaded, with 20 pF alone and with 10 MOhm alone, and load_shift_pct, the largest move of either corner from the rated case, was 0.0305 % to 0.0321 % over the 11 corners against the project's row of 0.5 %. The rated 10 MOhm costs about 0.2 dB of gain. In ``signoff run signoff/follower.toml`` on 2026-12-25 buffer_out reached 31.85 kHz of gain-bandwidth into 21 pF at worst (fs_0_1v62), read by the bench method that J1 and V1 replace at step 8. The buffer by double injection (step 8) and the rows on the extracted band-pass (step 13) are open.
   * - P1, gm under PTAT holds only deep in weak inversion
     - nfet_01v8 gm moves 1.9 % over the 11 corners at W/L 2/8 and 100 nA and stays within 0.5 % only at 10/2 or at 4/4 and 10 nA, while pfet gm moves by 1.6 to 20.4 points with size and current.
     - medium
     - The devices that set gm are nfets, wide and short enough to sit deep in weak inversion, and the gm share is +-1 %.
     - In ``signoff run signoff/transconductor.toml`` at step 6 the chosen cell's gm row was met on the schematic at 15 corners (-0.85 % to +0.84 %). The layout's row is open.
   * - P2, the kit's mismatch moves only threshold
     - Under tt_mm the gm of a 4/4 nfet at a fixed 30 nA moves 0.0003 %, while its current at a fixed Vgs moves 2.2 % to 2.6 %.
     - medium
     - The mismatch share is carried by the bias mirrors, which are sized for it.
     - In ``signoff run signoff/transconductor.toml`` at step 6 the chosen cell's gm_mc row was missed with 2.46 % against 1.8 % (see P4). Open, with the pending row transconductor:spec:gm_mc/schematic. At step 7a ``signoff run signoff/bias.toml`` holds 1 sigma of every bias branch at 0.6 % or less over 40 samples, met on the schematic with 0.490 % at worst.
   * - P3, the replica does not hold the degeneration's conductance
     - In a probe of the split-tail cell outside the repository, the degeneration nfet's conductance at zero drain voltage over its saturated replica's current moved by 7 % between 0 C and 70 C, and in the signed configuration the split-tail form's gm moved by -4.3 % to +3.3 % over 15 corners at 17.3 nA, against +-1 %.
     - high
     - The chosen cell sums three pairs offset by size ratios (an offset-pair triplet), in which every device is saturated, with self-cascode mirrors, and the split-tail and stacked forms are kept as rival descriptions with stretch rows.
     - ``signoff run signoff/transconductor.toml`` at step 6: gm of the chosen cell within -0.85 % and +0.84 % on the schematic, the split-tail form's stretch row at -4.3 % and +3.3 %.
   * - P4, the kit's mismatch also moves voff
     - Under mismatch the kit's nfet_01v8 varies voff by 7 mV um / sqrt(W L mult) besides vth0 by 3.356 mV um, and a kit line with m and no mult draws one sample for all its fingers. If voff acts as threshold does in weak inversion, a branch spreads about 2.3 times more than P2 and the sizing study assumed.
     - high
     - Every device line carries mult equal to m. The transconductor's gm_mc row stays a listed miss (2.46 % against 1.8 %), and the sizing study's mirror areas are listed for rework.
     - ``signoff run signoff/transconductor.toml`` at step 6, and the pending row transconductor:spec:gm_mc/schematic. At step 7a the sizing study reads the mismatch of both model sets from the kit (renlet/sizing/mismatch.py): voff varies only in the binned models, so the continuous models that signoff runs move only the threshold, and the row renlet:sizing_mismatch_voff is closed. The gm_mc miss stays open.
   * - F1, the stacked diode form has no usable vcm
     - At vcm 1.3 V the diode-side input nfet has 3 mV across it at sf_0 and 1.62 V and 26 mV at 1.8 V at the 200 mVpp peak (Gm 26 % low), because its drain hangs a pfet gate voltage (0.98 V at sf_0) below vdd, and at vcm 1.0 V the common node has no room for a tail.
     - medium
     - The split-tail form with a replica-biased degeneration device is the first choice, with vcm near 0.9 V. The headroom row covers every saturated device at every corner and at ss_0, sf_0 and fs_0 with 1.62 V, and the crossings gain sf_0 and fs_0 at 1.62 V.
     - Covered for the sizing by ``tests/test_sizing.py::test_vcm_window``. In ``signoff run signoff/transconductor.toml`` at step 6 the stacked form had 0.9 mV at fs_0 and 1.62 V and the chosen cell 104.5 mV at sf_0 and 1.62 V. The follower's operating point at sf_0 and 1.62 V (step 7) is open.
   * - F2, the rated load moved the corners
     - With the output follower inside the high-pass loop, the four rated load cases (none, 20 pF, 10 MOhm and both) moved f_low from 193.8 Hz to 199.1 Hz (2.7 %) with no share in the budget, and 0.26 uA gave 3.3 uS rather than 3.77 uS.
     - high
     - vout is driven by a separate buffer outside every loop with about 0.30 uA of tail current, and the AC bench runs all four load cases.
     - Covered for the sizing by ``tests/test_sizing.py::test_output_buffer_outside_loops``. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b the load bench ran the four load cases, and the corners moved by 0.0305 % to 0.0321 % (load_shift_pct) over the 11 corners against the project's row of 0.5 %. ``tests/test_bandpass_methods.py::test_ac_method_load_shift`` checks the figure on stand-ins in which either corner moves more. The rows on the extracted band-pass (step 13) are open.
   * - F3, the mirror error left out the second device
     - A 200-sample run of 4/4 mirror branches at 10 nA gave 3.0 % and 2.9 % with a correlation of 0.47, and at the plan's 1 % per branch the corners' 3 sigma is 2.8 %.
     - medium
     - Branch error is taken as sqrt(2) sigma(Vth) / (n UT) with the shared reference counted, and each branch is sized for 0.6 %.
     - Covered for the sizing by ``tests/test_sizing_mismatch.py``, which holds the predicted error of one branch against 200-sample runs on both model sets, and at step 7a by the 1 sigma rows of ``signoff/bias.toml``. ``make mc`` on the bias bench (step 11) is open.
   * - F4, the stacked shares did not fit
     - At cap_high f_low = 195 x 0.98 x 0.98 x 0.97 / 1.136 = 159.9 Hz, under 160 Hz, because the plan had divided the shares where they multiply.
     - high
     - Shares of +-2 % for the reference, +-1 % for gm and +-2.5 % for mismatch and parasitics, multiplied, centre the corners at 195.3 Hz and 1172 Hz with 1.6 % of margin at every edge.
     - Covered for the sizing by ``tests/test_sizing.py::test_stacked_edges``, with a case just past each of the four stacked edges in ``test_stacked_edge_just_past_fails``. The band-pass at ibias -2 % and +2 % landed at step 7b (S2). The crossing study (step 15) is open.
   * - F5, narrower degeneration devices do not linearise more
     - With 4/4 inputs and a 20 nA tail, degeneration devices from 4/4 down to 0.42/8 compress 10 % at 60 mV to 68 mV against 28 mV for a plain pair, a factor of 2.1 to 2.4, which by the plan's scaling gives about -42 dB of filter THD at 200 mVpp against the -46 dB target.
     - medium
     - The factor of 3.5 comes from the split-tail form's current ratio or from bump devices, and noise and current are budgeted from what is measured.
     - In ``signoff run signoff/transconductor.toml`` at step 6 the chosen offset-pair cell reached 90.5 mV of linear range (3.76 times a plain pair) and -40.2 dB of HD3 at its worst corners, met on the schematic, while the split-tail form at the same current reached -28.7 dB. The layout's rows are open.
   * - Q1, the block does not fit its area
     - Arrays drawn by the MIM generator at the unit counts of the band-pass measure 183.7 um2 a unit site, at a pitch of 11.48 um by 15.58 um, because every channel between rows carries five met2 buses. Five gm_triplet cells drawn as gallery devices in their own rings take 76,900 um2 with a routing factor of 1.4, and the block comes to about 177,000 um2 against 120,000 um2.
     - medium
     - The block is budgeted part by part, with the met2 buses under the MIM plates and one guard ring a transconductor, at the figures of G5. Where a part overruns its budget, the levers are used in a fixed order and the capacitors come last.
     - At step 7a the sizing study prints an area forecast of the band-pass part by part against the Renlet architecture, section Area, and ``tests/test_sizing.py::test_area_forecast_against_generated_array`` holds one array's forecast within 5 % of a generated array's bounding box. At the same step the MIM generator brings the unit site to 151.3 um2 with its met2 buses in the channel that the top plate's met3 pad already needs, beside the landing row rather than under the plates, and ``signoff run signoff/primitives.toml`` must still end in SIGNOFF PASS. The band-pass area row (step 10) is open.
   * - Q2, two model sets with two mismatch models
     - signoff simulates the kit's continuous models, in which mismatch moves only the threshold, while the binned models also vary voff, toxe and nfactor. Over 200 samples (seed 9001) the 3 sigma of gm_triplet's gm is 2.35 % on the continuous set and 4.80 % on the binned set, and on the binned set its gm moves -1.11 % to +1.34 % over 15 corners against +-1 %. The bias branches had been sized from the threshold term alone. This overlaps P4, whose account of the gm_mc miss named voff, a term that only the binned set varies.
     - high
     - Rows are signed off on the continuous set. The binned set is a crossing run outside CI whose misses are listed, and the sizing study prints the figures of both sets.
     - At step 7a the sizing study sizes each bias branch on the continuous set and prints its figure on the binned set beside it, and ``tests/test_sizing_mismatch.py`` holds the predicted sigma of one branch within 15 % of a 200-sample ngspice run on each set. The crossing study on the binned set (step 12) is open.
   * - Q3, the mismatch row bounded one side
     - The 3sigma statistic of signoff is the mean plus or minus three sigma, and gm_mc had only a maximum, so its lower side (-2.62 % for gm_triplet) could never fail.
     - high
     - The locked gm_mc row bounds both sides at 1.8 %.
     - The locked ``signoff/transconductor.limits.toml`` bounds gm_mc at -1.8 % and +1.8 %. The row is still missed on the schematic, with the pending row transconductor:spec:gm_mc/schematic, and step 7c either meets it or records three attempts. Open.
   * - Q4, the cell's distortion was measured at 200 Hz
     - On the binned models at tt_27 and 104.6 mV peak, the HD2 of gm_triplet rises from -56.6 dB at 100 Hz to -36.8 dB at 1 kHz and its HD3 from -46.6 dB at 200 Hz to -41.5 dB at 1 kHz, while the band-pass THD is measured at 490 Hz.
     - medium
     - The cell's HD2 and HD3 are also measured at 490 Hz and 1.2 kHz, and the band-pass THD row decides.
     - In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b the band-pass THD was measured at 490 Hz at 11 corners and 40 samples, and it missed with -39.62 dB at fs_0 and -39.29 dB over the samples, with HD2 setting it (W1). At step 7c ``benches/transconductor/hd.sp`` measures the cell's HD2 and HD3 at 104.6 mV peak, 490 Hz and 1.2 kHz, wired as the high-pass gm2 cell sits in the band-pass, at all three currents, and ``tests/test_transconductor.py::test_hd_method`` holds it on a source with known square and cubic terms. In ``signoff run signoff/transconductor.toml`` on 2026-12-25 HD2 rose from -44.3 dB at 490 Hz to -37.3 dB at 1.2 kHz at tt_27 at the low-pass current, and from -32.2 dB to -24.7 dB at the high-pass gm2 current. The HD2 rows miss at five of six points and stand in signoff/pending. The layout's rows are open.
   * - Q5, the planted fault has no target
     - The specification shorts a degeneration device and expects THD to fail, but gm_triplet linearises by offset pairs alone and holds no device in any source path.
     - medium
     - The product transconductor holds a real source-degeneration device that carries a large share of the linearisation. Otherwise three recorded attempts keep the fault pending and no release is cut.
     - At step 7c three degenerated forms are built and measured (doc/transconductor.md, section Degeneration), and each missed a row: the split-tail and stacked forms of step 6, and the servoed triode gm_servo in ``signoff run signoff/servo.toml`` on 2026-12-25 (gm -1.48 % to +1.16 %, gm over 40 samples -4.82 % to +4.36 %, supply 30.6 nA, HD2 up to -25.9 dB at 490 Hz). gm_triplet stays the product, and the pending row renlet:fault:short_degeneration holds the three attempts. With tests/faults/short_degeneration.patch applied to a scratch copy, gm_servo's HD3 rose to -20.9 dB to -17.6 dB, so the fault would show in a product that held the device. Open, and no release is cut while the row stands.
   * - G1, a lightly degenerated triplet cannot show the fault
     - With the triplet the band-pass sits near -54.6 dB of THD, because the network cuts the HD3 of the high-pass gm2 cell by 14.4 dB, so the shorted cell must reach about -25.6 dB. Shorting a triode that carries x = 0.2 moves a cell's HD3 by 4.8 dB, and a probe of three degenerated forms found every single-device short under 6 dB. Every form also missed a row. Diode degeneration left no vcm (a window of -306 mV even with tied bulks), and a triode gave gm from -1.40 % to +1.36 % and an HD3 of -32.6 dB.
     - medium
     - The forms tried are listed with their misses in the Renlet architecture, section Degeneration and the planted fault, and three stay open: the folded diode form with tied bulks and folded followers, a servoed triode and a triode sized by a sweep. The next attempt takes one of them, or the record stands in the pending row and no release is cut.
     - At step 7c the servoed triode was taken (doc/transconductor.md, section Degeneration), after a probe of each open direction, and read by a reviewer who had no part in the choice (K1 to K8). It missed the gm row by 0.48 %, the mismatch row by a factor of 2.7, the supply and the HD2 rows, and the record of three attempts stands in the pending row renlet:fault:short_degeneration. Open.
   * - G2, a vcm near 1.25 V starves the followers
     - A five-transistor follower with 20/1 devices at 356 nA and 1.62 V, its input at 1.395 V, keeps 0.7 mV across its diode-side input at sf_0 (3 mV at tt_0), and its output sits 167 mV low. These followers cap vcm near 0.95 V.
     - medium
     - A higher vcm is tied to folded followers, whose current, noise and area are budgeted before it is chosen.
     - At step 7a ``signoff/follower.toml`` holds a headroom row for every saturated device of the followers with the input at vcm +- 170 mV at all 15 corners, 1.62 V included. The sizing study probes the vcm windows of the followers and of the transconductor at 15 corners (``renlet/sizing/window.py``) and centres vcm on their common window. A higher vcm with folded followers belongs to step 7c. Open.
   * - G3, the high-pass cells are slower than the bench cell
     - The load mirror's pole scales with current, so gm_triplet's devices at 28.4 nS and 14.2 nS fall 3 dB near 5.9 kHz and 3.0 kHz at tt_27. With each cell's own bandwidth a cascade model moves f_low by +1.6 % and f_high by -1.6 %, which is the whole margin.
     - high
     - Each cell is benched at its own current, its devices are scaled for the bandwidth, and the network carries what remains.
     - At step 7a the transconductor benches run the cell at the three currents of the band-pass (4.991 nA, 1.640 nA and 0.807 nA of bias for 86.83 nS, 29.31 nS and 14.65 nS), with rows of the project's own in ``signoff/transconductor.own.toml``. The sizing study puts each cell's input capacitance and gm bandwidth into its network, recentres the sections and prints what they cost. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b, with every cell at its own current, the band-pass ac rows were met on the schematic. The gain was -1.307 dB at worst (ss_70) and -1.319 dB over 40 samples, f_low 182.84 Hz (fs_0) to 186.40 Hz and 181.56 Hz to 187.34 Hz over the samples, and f_high 1133.3 Hz (fs_0) to 1159.0 Hz and 1126.3 Hz to 1163.4 Hz over the samples. ``tests/test_bandpass_methods.py::test_ac_method_second_order`` and ``test_ac_method_fails_without_a_lower_corner`` hold the corner method. The corners sit below the study's (W2, step 8), and the layout's rows are open.
   * - G4, the headroom row took too small a swing
     - The low-pass nodes swing 1/0.864 of the output, which is 168 mV peak at 290 mVpp, while the headroom row took vcm +- 145 mV. At vcm 0.87 V the triplet's device b1 keeps 104.5 mV at sf_0 and 1.62 V while its tails keep 291.6 mV. The 1 % THD search, predicted from the cubic term, would start far past clipping.
     - medium
     - Headroom rows take vcm +- 170 mV and vcm is centred on the chosen cell's window. The 1 % search starts at the smaller of its prediction and 290 mVpp and bisects by count, with at most 5 transients.
     - At step 7a the locked headroom row takes vcm +- 170 mV and ``benches/transconductor/op.sp`` follows it. At step 7b the band-pass dr bench's 1 % search starts at the smaller of its prediction and 290 mVpp, bisects by count with at most 5 transients and stops when its bracket is within 2 %. ``tests/test_bandpass_methods.py`` checks it on cubic sources with 1 % at 150, 250 and 400 mVpp (``test_dr_method_cubic``), on a quadratic source and a hard clip (``test_dr_method_quadratic`` and ``test_dr_method_clip``), and on a linear source that cannot bracket and prints no dr_db (``test_dr_method_fails_without_a_bracket``). The same file checks every other band-pass bench on stand-in cells with hand answers, PSRR in both senses and the supply current included. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 the search found 1 % at 192.7 mVpp to 204.5 mVpp over the 11 corners, and the dr row was met with 55.18 dB at worst (fs_70).
   * - G5, the MIM site cannot reach the rule limit
     - Each top plate drops through a met3 pad that keeps 1.34 um from every plate (capm.11), and no via2 may come within 0.1 um of a plate, so a site takes at least 151.3 um2 and the arrays about 58,000 um2 rather than the 52,000 um2 of Q1.
     - medium
     - The area budget gives the MIM arrays 58,000 um2 and the block 108,000 um2.
     - At step 7a the sizing study's MIM forecast uses the pitch of the generator (11.48 um by 13.18 um, 151.3 um2 a site), held against a generated array by the test of Q1. With the low-pass drawn as 89 and 32 units the two arrays forecast 59,302 um2 against 58,000 um2, and the whole block 140,854 um2 against the 120,000 um2 limit, mostly from the bias branches and the transconductors (doc/sizing.md, section Area forecast). Open. The band-pass area row (step 10) is open.
   * - G6, narrow devices match worse than their area says
     - The kit multiplies the threshold shift of nfet_01v8 by 0.035 x 7 / W + 0.965, which is 1.55 at 0.42 um. A 0.42/20 device gave sigma(Vgs) 1.84 mV against 1.16 mV from area alone, so a strong-inversion branch needs about 150 um2 a device and the 0.8 nA branch about 615 um2.
     - medium
     - The sizing study carries the width factor and prefers a shared gate line.
     - At step 7a ``renlet/sizing/mismatch.py`` carries the kit's width factor for the threshold shift of nfet_01v8, and ``tests/test_sizing_mismatch.py`` holds it with the same 200-sample runs as Q2. The binned set's misses of the weak-inversion branches are listed in signoff/pending.
   * - J1, the follower's loop gain was read from the wrong input
     - The follower ac bench drives inp and feeds inn from an ideal buffered copy of out, so it reads the gain from inp. With a series injection in the closed loop, follower_hp gives 30.30 kHz and 83.5 degrees at fs_0 and 1.62 V against the bench's 30.92 kHz and 74.6 degrees, and with its input at vcm - 170 mV it falls to 29.71 kHz, under the 30 kHz row, at six corners.
     - high
     - Loop gain is measured in the closed loop at vcm and at vcm +- 170 mV by double injection (V1), and the method check holds an amplifier whose inn carries part of the load.
     - Nothing of it has landed. The follower ac bench by double injection and its method check (step 8) are open.
   * - J2, ladder counts were tuned on ngspice's gmin
     - A 208-level pfet ladder at 0.8 nA conducts 4.8 % above the series rule at the default gmin of 1 pS and 0.7 % above it at 1e-15, so the unit count of gm2h leans on a simulator term. The gm over go of the high-pass gm2 cell reads 99.2 at the default and 121 at 1e-15.
     - high
     - Every configuration sets gmin = 1e-15 and gives its reason, and no count or size is tuned on the default.
     - ``signoff/bandpass.toml`` already simulates with gmin = 1e-15 at step 7b, and its corners show the ladders' shortfall. At tt_27 the ac bench gives 184.5 Hz and 1146.3 Hz at 1e-15 against 192.6 Hz and 1154.6 Hz at ngspice's default, in runs outside the configuration on 2026-12-25 (W2). The other configurations at gmin = 1e-15, the recount of the ladders and a test of one long ladder against the series rule (step 8) are open, with the pending row renlet:bias_gm2h_ladder.
   * - J3, the midband gain budget is spent
     - The study's network gives -1.52 dB at nominal, -1.66 dB at the worse stacked corner and -1.63 dB with the cells' poles at tt_27, against -1.5 dB. The input capacitance alone costs 1.08 dB at the high-pass's floating capacitors, and the peaking of the slow cells gives back 0.83 dB that moves with the corner.
     - medium
     - The target is -1.0 dB at nominal and -1.25 dB at the stacked corners with both pole sets. The buffer goes to 100 kOhm, stacked MIM units allow larger capacitors, and the next transconductor is judged on its input capacitance as well as its mismatch.
     - In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b the schematic's gain was -1.307 dB at worst (ss_70) and -1.319 dB over 40 samples, met, against the study's -1.52 dB. The -1.0 dB and -1.25 dB target in the sizing study and the buffer at 100 kOhm (step 8) and the stacked units (step 11) are open.
   * - J4, the bias ladders do not fit as contacted fingers
     - The bias branches forecast 31,705 um2 against 5,000 um2 for 3,811 um2 of gate, because each 0.42/10 finger takes 31.0 um2. A folded series stack takes 8.3 um2 a level, was clean in both DRC decks and matched in LVS gate by gate, and brings the cell to about 10,400 um2.
     - medium
     - The folded series stack becomes a primitive, the bias budget is 11,000 um2, and no budget gives 5,000 um2 to 3,811 um2 of gate.
     - Nothing of it has landed. The stack's gallery cells in ``signoff/primitives.toml`` and the bias cell's layout with its area row (step 10) are open, with the pending row renlet:area_forecast.
   * - J5, the bias cell misses on the binned set
     - Over 200 samples (seeds 7001 to 7200) on the binned models, fout errs by 0.614 % at 1 sigma against 0.6 %, and every branch runs 15 % to 22 % above the study's prediction (0.49 % to 0.61 % against 0.40 % to 0.51 %).
     - medium
     - The binned set stays a crossing, the miss is listed with its figure, and the study's prediction is held against a 200-sample run of the cell itself.
     - Nothing of it has landed. The bias cell on the binned set outside CI (step 8) and the crossing study (step 15) are open, with the pending row renlet:bias_binned.
   * - J6, gm_mc misses on new samples too
     - Over samples 41 to 200 at tt_27 the gm of gm_triplet gives -2.57 % to +2.49 % (mean +- 3 sigma) against +-1.8 %, and over all 200 samples -2.57 % to +2.48 %.
     - low
     - The next transconductor attempt settles the row or records three attempts.
     - At step 7c three sizes of gm_triplet were run over the same 40 samples in a scratch copy of the configuration (doc/transconductor.md, section Mismatch). Only the largest met the row (-1.67 % and +1.56 %), at twice the input capacitance (1.30 pF) and 31,865 um2 against the plan's 8,400 um2, and it broke the high-pass gm2 cell's HD3 and gm rows. The three sizes stand in the pending row transconductor:spec:gm_mc/schematic, and on the binned models the cell spreads -4.91 % to +4.96 % (renlet:transconductor_binned). Open.
   * - V1, a voltage injection alone reads the high-pass follower fast
     - The follower's output is a high-impedance node that also carries the inn gate. On 100 nS into 1 pF with 0.15 pF on inn (crossover exactly 13.84 kHz), voltage injection reads 16.10 kHz and double injection 13.84 kHz. At fs_0 and 1.62 V follower_hp reads 30.30 kHz by voltage injection and 27.44 kHz by double injection (26.80 kHz at vcm - 170 mV), so it misses 30 kHz at every corner, and a cell upsized to 30 kHz by voltage injection would sign off near 27 kHz.
     - high
     - Loop gain is read by double injection only, and the method check holds that amplifier. follower_hp gets about 10 % more tail, and self-cascode loads are dropped, because they cut follower_hp to 24.7 kHz to 25.4 kHz and give follower_lp only about 50.2 dB.
     - Nothing of it has landed. The follower ac bench by double injection with its method check (step 8) is open.
   * - V2, a bigger buffer in the same form closes the vcm window
     - At 1.6 uA of tail the tail of buffer_out keeps 91.9 mV at fs_0 and 1.62 V with the input at vcm - 170 mV, against 100 mV. Its lowest vcm rises to about 0.828 V, which leaves no window around 0.82 V, and its output resistance is 49.6 kOhm to 51.7 kOhm because the pair leaves weak inversion. The supply reaches about 3.2 uA at 70 C.
     - medium
     - The buffer's row is 100 kOhm at 490 Hz with a supply of 0.9 uA or less, from a changed form (a wider pair with a larger tail ratio, or a second stage), with its headroom and the vcm window measured again. The supply budget is restated at 2.0 uA at 70 C.
     - In ``signoff run signoff/bandpass.toml`` on 2026-12-25 at step 7b the rated 10 MOhm costs about 0.2 dB of gain through the present buffer, and idd is 1.365 uA at worst (ff_70). The buffer rows in ``signoff/follower.toml`` and the vcm window probe (step 8) are open.
   * - V3, gmin set apart from the recount fails the bias cell
     - With gmin = 1e-15 the bias cell's gm2h output reads -3.78 % to -4.00 % at all 15 corners and gm1h -1.04 % at ss_0 and 1.62 V against +-1 %, so a configuration that only changes gmin ends in SIGNOFF FAIL. gm2h at -3.9 % moves f_low by about -3.1 %, twice its margin.
     - medium
     - The change of gmin and the recount of every ladder tuned on the default land in one step.
     - ``signoff/bandpass.toml`` already simulates with gmin = 1e-15 (J2), and at tt_27 its corners sit 5.5 % and 2.2 % below the study's (W2). The bias configuration at gmin = 1e-15 with its ladders recounted (step 8) is open.
   * - V4, the renumbered order left CI untimed where it binds
     - The plan timed CI at steps 1, 7b and 10, while the extracted band-pass and ``make mc`` land later. The band-pass benches were estimated at 58 to 70 minutes on 2 cores (R8), and the faults were listed after their parts.
     - low
     - CI is timed at steps 1, 7b, 9, 13 and 14, each fault lands with its part (the bias-mirror fault with the bias layout at step 10), and the step references of the review are renumbered.
     - ``.ci/run`` under ``taskset -c 0,1`` at each of those steps. At step 7b the whole band-pass sign-off took 22 CPU minutes (4 min 2 s on 6 cores) in ``signoff run signoff/bandpass.toml`` on 2026-12-25, and the 2-core time of step 7b is given in Renlet, section CI. The timed runs at steps 9, 13 and 14 and the bias-mirror fault (step 10) are open.
   * - V5, the area table rested on levers that other rows forbid
     - A transconductor of 7,000 um2 needs its input devices halved, which takes gm_mc from 2.57 % to about 3.6 %. The capacitor scale of 0.9 was banked while the gain row cannot afford it, and met5 routing over the arrays broke the rule that nothing crosses a plate. Without those the forecast with folded stacks is 119,563 um2, and 120,194 um2 with the larger buffer.
     - medium
     - The budget rests on stacked MIM units (about 35,000 um2 for the present capacitance), keeps the transconductors at the 8,400 um2 a cell that mismatch needs and the capacitor scale out of the baseline, and keeps everything but a plate's own strap off the plates.
     - Nothing of it has landed. The sizing study's forecast with stacked units (step 8), the stacked array in the gallery (step 11) and the band-pass area row (step 13) are open, with the pending rows renlet:area_forecast and bandpass:spec:area.
   * - W1, the THD budget left out HD2
     - At 104.6 mV peak and 200 Hz the HD2 of gm_triplet is -38.4 dB with a balanced drive and -37.2 dB wired as in the band-pass, against an HD3 of -41.5 dB. The review deck's THD at 200 mVpp was dominated by HD2 and close to the -40 dB row, and the cell's hd3 bench projects only the first and third harmonics.
     - medium
     - The THD budget carries HD2 and HD3 of every cell, the cell's HD2 is a row of its own, and the band-pass thd bench prints HD2 and HD3 beside THD (Renlet architecture, section Distortion).
     - At step 7b the band-pass thd bench prints thd.hd2_db and thd.hd3_db beside THD as measured rows, and ``tests/test_bandpass_methods.py::test_thd_method`` holds all three on a source with known quadratic and cubic terms. In ``signoff run signoff/bandpass.toml`` on 2026-12-25 THD missed at 7 of 11 corners (-39.62 dB at fs_0) and in 26 of 40 samples (-39.29 dB), and HD2 sets it, with -40.04 dB to -40.36 dB against an HD3 of -48.6 dB to -58.3 dB. At step 7c the sizing study gives the cell's HD2 its limit: the THD row less 1 dB, beside the network's HD3, leaves -42.3 dB of HD2 at vout, and the network's weights (-11.1 dB for the high-pass gm2 cell) make that -39.2 dB for every cell at 104.6 mV peak. ``tests/test_sizing.py::test_second_harmonic_by_hand`` and ``test_second_harmonic_budget`` hold the arithmetic, ``tests/test_sizing_spice.py::test_hd2_against_transient`` holds the weight of the gm2 cell against an ngspice transient within 0.01 dB, and ``test_cell_hd2_rows_take_the_study_limit`` holds the rows of signoff/transconductor.own.toml to it. gm_triplet misses the row at the high-pass currents (-30.05 dB at worst at 490 Hz for the gm2 cell), and the misses stand in signoff/pending. Counting every cell's HD2 in the study's THD budget against the final cells (step 8) is open.
   * - W2, the study's corners run high against the circuit
     - The review deck's corners came out about 1.4 % below the study's at tt_27, and the same shift at the stacked edges would leave them about 0.2 % inside 160 Hz and 960 Hz. The study leaves out the followers' input capacitance, and its cell table was measured at vcm 0.87 V, where gm is about 0.5 % higher than at 0.82 V.
     - high
     - The study's corners and gain are held against the band-pass schematic, and a difference over 0.5 % or 0.1 dB is traced and carried into the network.
     - At step 7b runs of the band-pass ac bench at tt_27 outside the configuration on 2026-12-25 put the corners at 184.5 Hz and 1146.3 Hz with gmin 1e-15 (-5.5 % and -2.2 % from the study's 195.3 Hz and 1171.8 Hz) and at 192.6 Hz and 1154.6 Hz with ngspice's default gmin (-1.4 % and -1.5 %), and the gain at -1.277 dB against the study's -1.52 dB. Over the 40 samples of ``signoff run signoff/bandpass.toml`` on the same day the corners spread by 0.90 % and 0.89 % at 1 sigma, 2.7 % at 3 sigma, against the study's 2.5 % share for mismatch and parasitics together. Both stand in the pending rows renlet:bandpass_study_corners and renlet:bandpass_mismatch_share, and carrying them into the study's network (step 8) is open.
   * - W3, the band-pass benches would take the whole CI budget
     - On one thread the review deck took 22 s for .op (15 s of it gmin stepping), 19 s for .ac, 46 s for the THD transient and 16.5 s for .noise, so the locked rows would cost about 108 CPU minutes on the schematic alone.
     - low
     - Every band-pass bench starts from a stored operating point, the transient step is set by count, and the 1 % search starts from its prediction.
     - At step 7b every band-pass bench starts from ``benches/bandpass/emg_bandpass.nodeset``, which ``python -m renlet.blocks.nodeset`` generates, and an operating point at tt_27 takes 1.3 s on one thread against 15 s of gmin stepping without it. The THD transient runs at 128 steps a period, set by a convergence run at tt_27 that read -39.97 dB at 64 steps, -39.82 dB at 128 and -39.83 dB at 256, and the 1 % search takes at most 5 transients. The whole band-pass sign-off took 22 CPU minutes (4 min 2 s on 6 cores) in ``signoff run signoff/bandpass.toml`` on 2026-12-25, and the 2-core time of step 7b is given in Renlet, section CI. The timed runs at steps 13 and 14 are open.
   * - K1, the servoed triode's gm misses +-1 % over the corners
     - At the low-pass current gm moved -1.48 % at ss_0 and 1.62 V, -1.29 % at ss_70, -1.19 % at ss_0 and +1.11 % at ff_0, and the same sizes at the high-pass currents moved up to -1.64 % and +1.32 %. The halves' conductance over I_r / UT moved -2.12 % (ss_70) to +1.89 % (ff_0), while the inputs' gm UT / I moved only -0.76 % to +0.72 %. The replica sits 209 mV to 357 mV above threshold at 39 mV to 49 mV of drain voltage, against 8 mV to 11 mV across the halves, so the ratio follows the overdrive, which moves with the process.
     - high
     - Make the halves' conductance depend on I_r / UT alone: run the replica at the halves' own drain voltage, servo the incremental conductance with two replicas a small PTAT step apart, or take the triode deep into weak inversion and measure HD3 and the linear range again.
     - In ``signoff run signoff/servo.toml`` on 2026-12-25 the gm rows missed with -1.48 % to +1.16 % over the three cells. The form is not the product, and the miss stands in the pending rows servo:spec:* and renlet:fault:short_degeneration. No fix was tried.
   * - K2, the servoed triode's gm misses +-1.8 % under mismatch
     - Over 40 seeds at tt_27 gm spread -5.19 % to +4.12 % (mean +- 3 sigma, sigma 1.55 %) at the low-pass current, and the same sizes gave -3.50 % to +3.67 % at 1.640 nA and -4.84 % to +4.83 % at 0.807 nA. Sampling one group of devices at a time, the pfet sources (pd, pa and pb) gave 1.30 % at 1 sigma, the servo pair 0.74 %, the tails, reference and copy 0.39 %, the load mirror 0.38 %, the triodes 0.09 % and the inputs 0.004 %.
     - high
     - Enlarge the pfet sources (or take them into strong inversion) and the servo pair, in common centroid, until each group is near 0.3 % at 1 sigma, and measure K1 again.
     - In ``signoff run signoff/servo.toml`` on 2026-12-25 the gm_mc row read -4.82 % and +4.36 %, which stands in the pending rows servo:spec:* and renlet:fault:short_degeneration. No fix was tried.
   * - K3, the servoed triode's supply misses 27.12 nA at 70 C
     - 26.69 nA at tt_27 rises to 30.48 nA to 30.57 nA at every 70 C corner, because every branch copies the PTAT bias.
     - medium
     - Draw 23.72 nA or less at 27 C.
     - In ``signoff run signoff/servo.toml`` on 2026-12-25 the idd row read 30.6 nA at ff_70, in the pending rows servo:spec:* and renlet:fault:short_degeneration. No fix was tried.
   * - K4, the low-pass cell misses HD3 and the linear range at the high-pass currents
     - The low-pass sizes at 1.640 nA gave an HD3 of -34.15 dB at tt_27 and -32.13 dB at ff_0, and at 0.807 nA -31.82 dB and -29.95 dB, with linear ranges of 70.57 mV and 62.19 mV at tt_27, because the triode's overdrive falls with its current.
     - medium
     - A cell sized for each current. The variants with three and six times longer triodes met both rows in the reviewer's runs (-35.43 dB and -34.86 dB, 77.3 mV and 76.8 mV at ff_0).
     - The description is drawn at each current (gm_servo, gm_servo_h1 and gm_servo_h2 in ``renlet/blocks/gallery.py``), and in ``signoff run signoff/servo.toml`` on 2026-12-25 the HD3 rows held at -36.1 dB, -35.4 dB and -34.9 dB and the linear range at 79.0 mV, 77.3 mV and 76.8 mV.
   * - K5, the low-pass cell's gm is not proportional to its bias
     - The low-pass sizes gave 33.127 nS at 1.640 nA and 17.495 nS at 0.807 nA, against the sizing study's 29.307 nS and 14.653 nS (+13.0 % and +19.4 %), so the high-pass gm2 over gm1 is 0.528 against the 0.5 that Q = 0.7071 needs, and the reference's error no longer maps one to one onto the corners.
     - medium
     - Cells sized for each current, and the sizing study taking measured gm against current.
     - The variants give 29.623 nS and 14.668 nS at tt_27 in ``signoff run signoff/servo.toml`` on 2026-12-25. The study was not changed, because the form is not the product.
   * - K6, the servoed triode's HD2 misses -39.2 dB wired as in the band-pass
     - With inp at vcm and inn on the output at 104.6 mV peak, the low-pass current gave -40.26 dB at 490 Hz at tt_27 and -38.22 dB at sf_0 and 1.62 V (7 corners over), and -37.50 dB and -35.32 dB at 1.2 kHz. At 1.640 nA and 0.807 nA every corner missed (-32.43 dB and -28.32 dB at 490 Hz at tt_27). gm moves +1.04 % and -1.25 % with the input common mode at +-170 mV, and the servo loop crosses over at 128 Hz to 247 Hz. The mechanism of the rise with frequency was not shown.
     - medium
     - Find the mechanism first, with node g held by an ideal source and again with an ideal load mirror.
     - In ``signoff run signoff/servo.toml`` on 2026-12-25 the HD2 rows missed at every current (-38.2 dB, -35.5 dB and -25.9 dB at 490 Hz at worst), in the pending rows servo:spec:* and renlet:fault:short_degeneration. gm_triplet misses the same rows at the high-pass currents (W1). Open.
   * - K7, a band-pass of servoed triodes misses its THD row without the fault
     - With the low-pass cell in all five places of the band-pass and the project's thd bench, THD at 200 mVpp was -32.37 dB at tt_27 (HD2 -32.65 dB), -31.17 dB at tt_0, -30.97 dB at ff_0 and -34.47 dB at ss_70, against -39.82 dB with gm_triplet in the same deck. One group of places at a time gave -36.88 dB for the low-pass cells, -37.51 dB for the high-pass gm2 cell and -42.62 dB for the high-pass gm1 cell, and with the fault it was -27.07 dB to -27.25 dB. The bias ladders were not recentred for the cell, so the corners sat at 236.3 Hz and 1434.8 Hz.
     - high
     - Close K6 first, then run the band-pass again with a cell for each current and recentred ladders.
     - The form is not the product, so the band-pass was not run with it in the project. The THD row cannot show that it catches the fault while the unfaulted band-pass misses it, which the pending row renlet:fault:short_degeneration records. Open.
   * - K8, the fault is visible at the cell
     - No failure. Shorted, the cell's HD3 at 104.6 mV is -17.37 dB to -20.92 dB over every corner, current, drive and both frequencies, above the -25.6 dB that the plan asks, its gm rises 2.50 times and its linear range falls to 22.2 mV to 28.3 mV. In the band-pass the fault moves f_low to 385.6 Hz and the gain to -3.03 dB, so the ac rows would catch it as well.
     - low
     - None needed.
     - ``tests/faults/short_degeneration.patch`` shorts both halves in the description, and ``tests/test_transconductor.py::test_short_degeneration_patch_shorts_both_halves`` applies it to a copy. Run on a scratch copy with ``signoff sim signoff/servo.toml`` on 2026-12-25, the shorted cells read an HD3 of -20.9 dB to -17.6 dB and gm 147 % to 157 % high. The pending row renlet:fault:short_degeneration says that the ac rows would catch it too.
   * - M1, gain and bias ratios documented beyond their runs
     - With both MIM arrays extracted the gain misses every corner, and at gmin 1e-15 gm2h and gm1h miss the ratio row.
     - medium
     - The documents say so.
     - Open, steps 8 and 13.
