Design review
=============

This table carries every fault found by the reviews of the plan, with the case that shows it, its severity, what was done, and the test or run that covers it. Findings 1 to 11 come from the first review of the plan, which simulated each case with the kit's hv models. Cases R2.1 to R2.4 come from a second review, which read the plan and the specification and simulated nothing. Findings 12 to 17 come from trying the library as a new user would, probing the measurement code with inputs of known answer, and simulating the pre-driver's signal path at every corner. Findings 18 and 19 come from the review of the changed plan. Cases R3.1 to R3.7 come from a third review of the built schematic, given only the specification, the plan and the design section of the schematic study, which simulated each case at its worst corner with its own decks (mismatch drawn with the kit's mismatch sections and fixed seeds). Cases R4.1 to R4.3 come from a fourth review of a proposed change of the enable and bias scheme, given only the specification, the plan and a note of the change (its items A to E), which simulated a reduced bench of its own with the kit's devices and passives and ideal drivers, switches and loops. Findings 20 to 26 come from the study of the first schematic over mismatch, a first sizing of a DC-coupled route, and a review of the two routes that the plan then offered. Cases R5.1 to R5.6 come from a fifth review of route 3, chosen in the schematic study (section Architecture), given only the specification and that section with the route's description, which simulated each case with the study's benches and its own decks. A covering test or run that does not exist yet says so, and the open item has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The gain budget assumed 1 dB of coupling-divider loss where 2 pF against a 0.5 pF gate loses 1.9 dB, and the PMOS gate is nearer 0.85 pF. Half-circuits gave 1.5 to 5.9 dB at tt and -1.6 to 1.8 dB at ss_hot, against the 6 dB row.
     - high
     - A current-reuse complementary first stage supplies the gain, each output device has its own coupling capacitor large against its gate, and the gain is budgeted at ss_hot with 1 dB of margin.
     - On the schematic, ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 7.54 dB at ss_hot, 12.03 dB at tt and 15.61 dB at ff_cold (the project's row ``gain_corners``), and 11.13 dB at worst of 30 samples at tt (``gain_db``). The study's 30 samples at ss_hot give 6.79 dB at worst (``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``), which meets the row and misses the plan's 8 dB target. The row after extraction is not run, because the layout is not drawn (``predriver:spec:gain_db``).
   * - 2
     - A class-A first stage at 0.3 mA into 1 kohm swings at most 0.3 V per side, while the output gates need 0.6 to 0.7 V, so P1dB came out near -9 dBm against +3 dBm.
     - high
     - A class-AB first stage whose peak current exceeds its quiescent current, with a budget line for stage 1 swing at 1.3 times the needed gate swing at ss_hot.
     - The p1db bench (``benches/predriver_p1db.sch``) on the schematic: ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives +14.55 dBm at ss_hot, +16.78 dBm at tt and +18.35 dBm at ff_cold, because the stage 1 outputs swing close to the rails before the output devices compress. The p1db bench does not print the stage 1 swing, so the budget line of 1.3 times the needed gate swing is shown only by the small-signal ratio of the parts bench (schematic study, section Stage 1 offset against its swing). The row after extraction is not run (``predriver:spec:op1db_dbm``).
   * - 3
     - A plain hv mirror at L = 0.45 um reads 22 to 32 % high with its output at VDD/2 and its diode at 0.75 V, which puts the quiescent current at 2.0 mA at tt and 2.3 mA at ff_cold.
     - high
     - Replicas are held at the drain voltage of the device they mirror, and the 2 mA limit is budgeted at ff_cold with IBIAS at 11 uA and the worst of 30 samples.
     - The mirror bench of ``signoff/primitives.toml`` prints the ratio error of every mirror size with the output at the diode's voltage and at VDD/2, after extraction at all three corners (``doc/primitives.rst``). It shows 7 to 16 % at VDD/2 for the NMOS sizes at L = 1 um and 3.6 % at L = 2 um, against 0.05 % with the drain matched. On the pre-driver's schematic, whose replicas are cascoded to the drain voltage of the device they mirror, ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 1.66 mA at worst of 30 samples at tt (``iq_ma``) and 1.70 mA at ff_cold without mismatch (``iq_corners``), and the study's 30 samples at ff_cold with IBIAS at 11 uA give 1.909 mA at worst (``signoff sim signoff/predriver.toml parts --schematic --corner ff_cold --samples 30``). The row after extraction is not run (``predriver:spec:iq_ma``).
   * - 4
     - Mirror gates pulled to VSS in power-down collapse the reference node when EN rises, and VBN then has to recharge about 5 pC, so the enable time exceeds 200 ns at ss_hot.
     - high
     - Legs are cut in their drain or source path, a one-shot precharges every node behind a coupling capacitor, and the enable time is budgeted as charge over current at ss_hot with 9 uA.
     - The enable bench starts from the DC point with EN low and steps EN and IBIAS together; ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 174.6 ns at ss_hot with IBIAS at 9 uA, 146.8 ns at tt and 104.8 ns at ff_cold. The planted fault ``predriver_enable_weak`` doubles the one-shot's capacitors and is caught at ss_hot (322.5 ns) in the same run. The schematic study splits the time into its charge-over-current terms (section Enable time). Over mismatch the block misses the limit (finding 18). The row after extraction is not run (``predriver:spec:t_enable_ns``).
   * - 5
     - The input common-mode node floated in power-down behind 100 pF DC blocks and took 1.5 to 6 us to recover.
     - high
     - The input termination's centre is tied to VSS and stage 1 is AC-coupled, so no input node needs recharging.
     - The enable bench's source has 100 pF DC blocks on both inputs, and ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) meets the row at the three corners (174.6 ns at worst). The row after extraction is not run (``predriver:spec:t_enable_ns``).
   * - 6
     - Counting only the VDD pin left the 10 uA IBIAS current out of the power-down current, which then passed at ten times its limit.
     - high
     - The IBIAS source is off while EN is low, because the block then ties the pin to VSS, and the quiescent and power-down currents are read at the VSS pin.
     - The dc bench reads both currents at the VSS pin, with IBIAS stepped off while EN is low. ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 0.45 uA at worst (ff_cold at 125 C and 3.6 V) over the nine points of the power-down row. The row after extraction is not run (``predriver:spec:ipd_ua``).
   * - 7
     - A CMFB loop closed through the AC-coupled PMOS gate network has a phase margin of at most 22 degrees, under 18 at ff_cold.
     - high
     - The CMFB amplifier drives a small DC-coupled correction device at each output, with no coupling capacitor in the loop.
     - The common-mode loop bench (``benches/predriver_cmloop.sch``) breaks each loop with Tian's method and prints its phase margin. ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 131.1 to 135.5 degrees for the output loop (row ``cmfb_pm``) and 81.1 to 101.1 degrees for the stage 1 loop (row ``cm1_pm``) at the three corners, each at least 45. ``tests/test_predriver.py`` compares the bench's phase reading with a two-pole loop worked out in closed form (72.98 degrees both ways). The cmdrive bench measures the output loop at the largest level of the p1db bench, where its gain stays under unity (finding 19, ``predriver:spec:cmfb_drive_pm``). The rows after extraction are not run.
   * - 8
     - Taking the first swept level that is 1 dB compressed, with 2 to 2.5 dB steps, reads P1dB 1.1 to 1.8 dB high.
     - high
     - P1dB is interpolated in dB between the bracketing levels with steps of 0.5 dB near compression, and the measurement fails when nothing compresses or the first level already does.
     - ``tests/test_rf_measure.py``: ``test_p1db_by_hand`` and ``test_p1db_interpolates_below_the_first_compressed_level`` against a closed-form cubic compression curve, ``test_coarse_steps_around_compression_fail``, ``test_sweep_that_never_compresses_fails`` and ``test_sweep_that_starts_compressed_fails``. The p1db bench reads the pre-driver with these functions, with 0.5 dB steps around compression (``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC), +14.55 dBm at ss_hot). The row after extraction is not run (``predriver:spec:op1db_dbm``).
   * - 9
     - Reading the settled amplitude at the end of the enable window takes any tail slower than the window as settled.
     - high
     - The reference is a run with EN held high, and the measurement fails when the window's end is not within 0.1 dB of it.
     - ``tests/test_rf_measure.py``: ``test_enable_time_by_hand`` on an exponential envelope against its closed form, ``test_envelope_slower_than_the_window_fails`` and ``test_tail_slower_than_the_window_fails``. The enable bench of the pre-driver reads each run against a copy held enabled with these functions (``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC)). The row after extraction is not run (``predriver:spec:t_enable_ns``).
   * - 10
     - The kit's KLayout LVS deck extracts ptap1 and ntap1 as devices and puts bulks on the tap's net, so every primitive fails against a schematic without taps, and its script exits 0 on a mismatch.
     - high
     - Each size's wrapper schematic holds a ptap1 or ntap1 instance with the area and perimeter that the ring code reports, and the bulks on the tap's net. The instance states the values in its own LVS line, because the kit symbol rounds them to four digits, which the deck reads as a mismatch. ``pegab.klvs`` reads the outcome from the LVS database.
     - ``make klvs`` runs the kit's deck on every primitive size and passes only on an exact match read from the LVS database. ``tests/test_klvs.py`` covers it: a netlist with one device one grid step too wide fails (``test_one_grid_step_too_wide_fails``), a netlist without its tap fails (``test_missing_tap_fails``), and a missing, empty, garbled or truncated database, a deck that writes none, crashes or times out, all fail. ``tests/test_wrappers.py`` compares each reported ring area and perimeter with a hand calculation from the ring's outline. The planted fault ``wrapper_tap_rounded`` of ``signoff/primitives.toml`` leaves the tap with the kit symbol's rounded area and perimeter, and ``make klvs`` catches it. The whole pre-driver is not built yet, so the deck has not run on it (``pegab:review_ring_net``).
   * - 11
     - At +3 dBm the ideal class-B bridge reaches 15 % drain efficiency and the PAE at most about 10 %, so the 20 % stretch row needs about +9 dBm at P1dB.
     - medium
     - The analysis stays in the schematic study with its attempts, and the row is printed as unmet until it is met.
     - The p1db bench prints ``pae_pct`` at P1dB: ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 40.5 % at ss_hot, 55.8 % at tt and 61.9 % at ff_cold, because P1dB lies near +15 dBm and above rather than near +3 dBm. The row after extraction is not run.
   * - R2.1
     - The quiescent limit of 2 mA holds at every corner, ss_hot included. With 0.3 mA set aside for bias, CMFB and mismatch, about 1.7 mA is left for the signal path at ss_hot, where a gm-holding bias wants more current. Scaling the half-circuit's 6.8 dB at 1.9 mA with gm about I^0.7 gives about 5.4 dB before extraction, under the 6 dB row.
     - high
     - The case's scaling was refuted by simulation (finding 12). The schematic study counts the quiescent current by part at ss_hot, tt and ff_cold with bias, both common-mode loops, IBIAS and mismatch, and runs the gain with 30 samples at ss_hot.
     - On the schematic: the study's 30 samples at ss_hot give 6.79 to 8.17 dB (``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``) with the block drawing 1.24 to 1.44 mA there (the same command with the parts bench), every bias, loop and IBIAS current counted at the VSS pin. The row is met and the plan's 8 dB target is missed by 1.2 dB at worst. Not run after extraction (``pegab:review_gain_ss_hot``).
   * - R2.2
     - The crossings run only the dc bench, whose two rows have upper limits alone, so a block starved of headroom at ss and -40 C passes with a low current while its gain, enable time and P1dB are never measured there.
     - high
     - The crossings run the dc, ac, enable and p1db benches on the schematic, each held to its locked limit (``signoff/predriver_crossings.toml``, ``make crossings``).
     - ``signoff sim signoff/predriver_crossings.toml dc ac enable --schematic`` at the five crossings on 2026-12-23, after the change of the enable scheme (the schematic study, section Crossings): the enable time is met at all five (194.0 ns at worst, ss and -40 C), where it missed at four before the change, and the gain at ss with bcs passives misses, 5.68 dB at worst of 30 samples. The p1db bench ran at the crossings only before the change (``pegab:crossings``).
   * - R2.3
     - A ptap ring left unconnected to VSS in the pre-driver's layout passes signoff's LVS (taps are wires, so Magic joins it through the substrate), the extracted benches and the guard-ring rule, which checks shape and not net.
     - high
     - None yet, because the pre-driver is not built. ``pegab.klvs`` now runs the kit's KLayout LVS, which extracts taps as devices, on every primitive size; it is to run on the whole pre-driver too, with its ptap1 and ntap1 instances in the schematic, and fail on any mismatch.
     - Not run yet on the pre-driver (``pegab:review_ring_net``).
   * - R2.4
     - No planned run reaches ff at 125 C and 3.6 V, the worst point for power-down current, so a leaky switch could pass the 1 uA row at all three corners.
     - high
     - The locked power-down row now runs every corner also at -40 C, 27 C and 125 C, so ff at 3.6 V and 125 C is a point of the row itself.
     - On the schematic, ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) runs the power-down row at ff_cold (3.6 V) at 125 C and gives 0.45 uA, the worst of its nine points. Not run after extraction (``pegab:review_ipd_ff_hot``, ``predriver:spec:ipd_ua``).
   * - 12
     - A second review estimated 5.4 dB at ss_hot within 1.7 mA. Point E of the feasibility study gave 9.9 dB at ss_hot on 1.25 mA, and 9.4 dB at worst over 30 samples. What binds is the quiescent current at ff_cold, 1.53 mA for the signal path alone and 1.65 mA at worst over 30 samples before the CMFB amplifier is counted. A gm-constant bias drew 2.32 mA at the ss crossing with bcs passives.
     - high
     - Every bias current is a constant multiple of IBIAS, and the budgets are counted at the VSS pin with every overhead and checked at ff_cold with 30 samples.
     - On the schematic, the study's parts bench counts the current by part at the VSS pin: everything but the signal path draws 0.175 mA at ff_cold, and the whole block 1.909 mA at worst of 30 samples at ff_cold with IBIAS at 11 uA, under the 2 mA limit (``signoff sim signoff/predriver.toml parts --schematic --corner ff_cold --samples 30``). The gain at ss_hot is 6.79 dB at worst of 30 samples, and the output lines were cut from 17 to 16 units to keep the current under the limit (the schematic study, sections Quiescent current and Gain). The extracted rows are not run (``predriver:spec:iq_ma``, ``predriver:spec:gain_db``). The replica mirrors that the block needs exist as primitives: the mirror bench of ``signoff run signoff/primitives.toml`` on 2026-12-22 gives their ratio error with the output at the diode's voltage (0.2 % at most, nmirror_1to20_w1p25_l0p45_r4) and its spread over 30 samples at tt (sigma 6.5 % for nmirror_1to20_w2p625_l0p45_r2 and 2.2 % for pmirror_1to20_w3p625_l0p4_r2), which the study must count.
   * - 13
     - A PMOS 1:2 mirror with 3 um fingers at L = 0.45 um failed the kit's DRC with 12 Cnt.b errors at the ring corners, where the contact arrays of the side and cross tap PCells came 0.17 um apart. A random draw of eight legal sizes failed four times, two of them the same way.
     - high
     - The ring grows by grid steps to the right and upwards until the corner contacts of its pieces are at least Cnt.b1 apart, found by drawing the pieces in a scratch layout and comparing their contacts (``pegab.guard.corner_clear``).
     - signoff's DRC in ``signoff run signoff/primitives.toml`` on 2026-12-22 passes pmirror_1to2_w3_l0p45 (the failing case), pmirror_1to4_w3p8_l0p4 and pcc_2x2_k2_w3p85_l0p95 (two of the drawn sizes), and the ring cells nring_5p1x5 and nring_7p1x5, whose outlines put the contacts too close before the change, with pring_5p1x5 beside them. Every one of the 43 sizes passes.
   * - 14
     - Two-row cells at L = 0.45 um (a pair of 4 units, a 2x4 common-centroid array) failed M1.b with 0.125 um Metal1 gaps, because the half-pitch shift that kept the taps of two rows apart is too small at the minimum lengths. The drawn sizes diffpair_u6 at 2.35 um and a PMOS 2x2 array at 1.7 um and L = 0.40 um failed M1.b and V1.b.
     - high
     - The shift is gone. Where two rows face one channel, each row has its own buses in its own half of the channel, so no Metal1 of one row reaches past the other row's buses at any finger pitch.
     - signoff's DRC and LVS in ``signoff run signoff/primitives.toml`` on 2026-12-22 pass diffpair_u4_w2_l0p45, diffpair_u6_w2p35_l0p45, ncc_2x4_k2_w2_l0p45, pcc_2x2_k2_w1p7_l0p4, ninter_k2_w2_l0p45_r2 and the four folded 1:20 mirrors, and ``make klvs`` passes all 43 sizes.
   * - 15
     - Bad sizes were drawn without an error: a 0.2 um finger (DRC Gat.b, KLayout LVS fails), a 0.333 um finger (the PCell snaps it to 0.33 um while the wrapper keeps 0.333 um, so LVS fails), L = 0.3 um (caught only by the maximal DRC deck) and a cell name with a space (the KLayout LVS run crashes).
     - high
     - ``pegab.limits`` checks finger width, length, grid, finger count per row, polarity, family, ring outline, the other counts and the cell name against the kit's technology data before anything is drawn, with a message that names the limit. ``pegab.sizes`` runs the same check on every entry of the size table.
     - ``tests/test_limits.py`` has a case one step inside and one step outside each limit (0.30 and 0.295 um, 10 and 10.005 um fingers, L 0.45 and 0.445 um NMOS, 0.40 and 0.395 um PMOS, 0.333 um off the grid, 100 and 101 fingers a row, an unknown polarity and family, names with a space, empty or taken), NaN, infinity and text values, a missing kit, and every committed size. ``tests/test_readme.py`` checks the README's input-range table against the kit.
   * - 16
     - In diffpair_u4_w2_l1 DN carried 8.32 fF against 6.11 fF on DP, because only DN ran beside the TAIL bus, so tail noise turned into a differential signal at 100 MHz.
     - medium
     - Each drain of a pair runs between two source buses, and every gate head and stripe tap crosses all of its row's buses, so DP and DN see the same wiring.
     - The pair bench measures the drain capacitance of each side at 100 MHz on the extracted netlist, and the library's own row ``CELL_cdrain`` holds the imbalance within 3 %. ``signoff run signoff/primitives.toml`` on 2026-12-22 gives 1.95 % at worst (diffpair_u4_w2_l0p45). At tt diffpair_u4_w2_l1 carries 22.80 fF on DN and 22.42 fF on DP. The difference of 0.382 fF was compared once with the capacitors of ``signoff extract`` on the same cell, summed net by net, which give 17.474 fF on DN and 17.090 fF on DP, a difference of 0.384 fF.
   * - 17
     - The measurement code read a number cut short at the end of a record (1e-0 A for 1e-02 A) and reported a drain efficiency off by 0.9 points. An IBIAS current of the wrong sign, a time step coarser than a hundredth of a period (0.44 dB low at an eighth) and options of 0 or nan passed without an error.
     - high
     - A record must end in a newline and every field must be a whole number as wrdata prints it. Each supply pin's DC power must be positive. Every time step that reaches into a Fourier window must be at most a hundredth of the analysed period. Every option must be finite and in its range.
     - ``tests/test_rf_waves.py``: ``test_number_cut_short_fails``, ``test_record_without_its_last_newline_fails``, ``test_time_step_against_a_hundredth_of_a_period``, ``test_time_step_is_checked_at_each_frequency`` and ``test_dc_stays_out_of_the_fundamental`` (1.5 V of DC beside the tone reads within 0.01 dB at any record end). ``tests/test_rf_measure.py``: ``test_post_script_with_a_record_cut_short_fails``, ``test_ibias_against_its_pin``, ``test_ibias_sign_from_the_command_line``, ``test_time_step_of_an_eighth_of_a_period_fails``, ``test_option_out_of_range_fails``, ``test_option_just_inside_its_range_passes`` and ``test_signoff_vdd_out_of_range_fails``.
   * - 18
     - The one-shot steps the output gates by 0.71 V (NMOS) and 0.82 V (PMOS) at ss_hot, which kicks the stage 1 outputs by 45 to 75 mV through the couplings; they then settle through 20 kohm in about 240 ns. Clamping the stage 1 outputs gave 40 ns, but a 50 mV stage 1 common-mode offset brought it back to 280 ns.
     - high
     - The one-shot clamps both stage 1 outputs to VDD/2 (PX) and then to the tap (PK) while the gates are precharged, and a stage 1 common-mode loop with DC-coupled correction devices removes the common-mode offset. Over mismatch this is not enough: the stage 1 differential offset released at the end of PK, the output gates' unfinished precharge and the one-sided output common-mode loop keep most samples over the limit. The stage 1 gates now sit on 3 kohm and are released first, and the precharge drivers follow the lines and are twice as strong (the fourth review, cases R4.1 to R4.3), which brings most samples at ss_hot under the limit but not those at ff_cold.
     - Without mismatch, ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) meets the row at the three corners (174.6 ns at ss_hot). Over 30 mismatch samples (``python blocks/predriver/study.py --corner CORNER --samples 30 --jobs 3``, each sample against its own settled amplitude), the design before the change of the enable scheme had 23 of 30 over 200 ns at ss_hot and 22 of 30 at ff_cold, with worst figures of 1010 and 802 ns. With the change (stage 1 gates on 3 kohm and released first, drivers that follow the lines, drivers twice as strong) 6 of 30 exceed 200 ns or do not settle at ss_hot (worst 823 ns) and 21 of 30 at ff_cold (worst 645 ns). Listed as ``pegab:miss:enable-mismatch``; the schematic study, section Enable time, gives the causes shown in one failing sample.
   * - 19
     - The feasibility load held its centre at VDD/2 and supplied the difference of the output devices' average currents, about 5.4 mA a side near P1dB at ss_hot. With the specification's load and a loop with 20 um correction devices, P1dB at ss_hot fell from +12.2 to +9.7 dBm and the output common mode fell to 0.9 V.
     - medium
     - Not mended. The p1db bench runs with the specification's load and the real loop and prints the output common mode at each level. Wider PMOS output devices and a slow trim of the PMOS line were tried on copies and not kept (the schematic study, section Large signals).
     - ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC): P1dB +14.55, +16.78 and +18.35 dBm at ss_hot, tt and ff_cold, but the output common mode falls to 0.92, 0.67 and 0.56 V under drive, out of the loop's range (``pegab:output_cm_drive``). At the largest level the cmdrive bench finds the loop's gain under unity at every test tone, so the loop has no phase margin there (``predriver:spec:cmfb_drive_pm``).
   * - R3.1
     - Enable with mismatch: ss_hot seed 12 takes 293 ns and ff_cold seed 23 takes 302 ns against a copy held high with the same seed, because the output common-mode loop leaves its range after the precharge ends (output common mode near 50 mV at ff_cold seed 23, its correction gate at its limit, the amplitude 4.7 dB low).
     - high
     - Partly mended. Nine changes were tried on copies (section Enable time over mismatch of the schematic study). The fourth, with the stage 1 gates released first on 3 kohm and stronger precharge drivers that follow the lines, went to a fourth review (cases R4.1 to R4.3), which simulated a reduced bench and left some items unchecked, and was adopted. The output common-mode loop still has range in one direction only, and at ff_cold the stage 1 outputs still move when the output gates are released.
     - ``python blocks/predriver/study.py --corner CORNER --samples 30 --jobs 3``: 23 of 30 over 200 ns at ss_hot and 22 of 30 at ff_cold before the change, 6 and 21 of 30 over the limit or unsettled with it (``pegab:miss:enable-mismatch``).
   * - R3.2
     - Without mismatch at ss_hot, the output common mode sits at 2.71 to 2.79 V from 200 to 300 ns after EN, against 1.55 V settled, with the output correction device off, and comes back within 50 mV only about 1.1 us after EN. The enable row reads 170 ns because the amplitude is only 0.4 dB low, so the row cannot see that the output has no large-signal headroom for about 1 us. The stage 1 common mode is still 35 mV from its end when the drivers let go, which contradicts the design section's claim that the stage 1 outputs settle while the output gates are held.
     - high
     - Not mended. The design section of the schematic study now says that the gates and the stage 1 outputs are still moving when the drivers let go.
     - The enable study without mismatch (``python blocks/predriver/study.py --corner ss_hot``) shows the output correction gate 559 mV from the copy held enabled at 500 ns. No row holds the output common mode after enable (``pegab:miss:enable-mismatch``).
   * - R3.3
     - The stage 1 common-mode loop has a DC loop gain of only 8.0 to 9.2 dB, so it removes about 70 % of a common-mode error. The X common-mode error is 13 to 59 mV without mismatch and reaches +241 mV at ff_cold seed 23, where the loop gain peaks at -5.4 dB and never crosses unity, so the phase-margin measure fails. The cm1_pm row runs without mismatch and cannot show it.
     - high
     - Not mended. The current-mode amplifier's loop gain is fixed by the correction current over the thermal voltage times the X node resistance, so a larger range or gain needs a voltage-gain stage or a larger correction current.
     - Not covered by a row. Listed with the enable miss (``pegab:miss:enable-mismatch``).
   * - R3.4
     - Under drive at ff_cold without mismatch, +11.1 dBm at the output (the stage still expanding) puts the output common mode at 1.00 V against VREF 1.82 V, with the correction gate at its limit. With mismatch the static output common-mode error spans -101 to +113 mV at ss_hot and -78 to +174 mV at ff_cold.
     - medium
     - Not mended; this is finding 19.
     - The p1db bench shows it at every corner (finding 19, ``pegab:output_cm_drive``).
   * - R3.5
     - The output stays muted (-19 dB) until about 150 ns after EN at ss_hot and the last window ends at 163.6 ns, so the enable time is set by the windows, with about 30 ns of margin against the limit and nothing for mismatch. The windows follow the corners and ss_hot is the worst of the ss points tried.
     - low
     - Not mended; the windows are the budget of the enable time.
     - The enable bench in ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) (174.6 ns at ss_hot).
   * - R3.6
     - Targets of the plan missed with the limits met: gain at ss_hot 6.79 dB at worst of 30 samples against the 8 dB target, quiescent current at ff_cold 1.947 mA at worst of 30 samples against the 1.9 mA target.
     - low
     - Recorded in the schematic study (sections Quiescent current and Gain).
     - ``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30`` and the parts bench at ff_cold with 30 samples.
   * - R3.7
     - The study's enable over mismatch compares each sample with its own amplitude at the end of a 1.5 us run. Where the bias has not settled by then (ff_cold seed 12 is still 140 mV off in output common mode at 1.39 us), the figure reads 6 to 7 ns shorter than against a copy held high with the same seed.
     - low
     - Not mended. The study refuses a sample whose amplitude still drifts by more than 0.05 dB over its last ten periods, and reports it as not settled; a slower drift passes. The failing counts stand, and a figure within 200 ns may read a few ns short.
     - Named in the schematic study, section Enable time over mismatch.
   * - R4.1
     - With change A (stage 1 gates on 3 kohm, released first), the stage 1 outputs still build up their differential offset after the output gates are released, because the tap clamp ends only 5 ns before the output drivers let go at tt. In the review's bench at ff_cold, on the sample with the largest static offset of 30 (206 mV between the stage 1 outputs), the output NMOS gates differ by 114 mV at 200 ns after EN against 112 mV without A, and the amplitude is 0.28 dB off the held run, with ideal drivers, switches and loops.
     - medium
     - Not mended. Ending the tap clamp with the X precharge was tried on the block (attempt 8 of the schematic study, section Enable time over mismatch) and left ff_cold at 3 of 6 samples over 200 ns. Holding the output drivers for three stage 1 time constants after the clamp (about 200 ns) does not fit in the 200 ns limit at ss_hot.
     - ``python blocks/predriver/study.py --corner ff_cold --samples 30 --jobs 3`` (``pegab:miss:enable-mismatch``).
   * - R4.2
     - Change E (a wider output common-mode range bought by cutting the PMOS output line from 16 to 14 units) costs 0.28 dB of gain at ss_hot in the review's bench, and change A 0.12 dB. With E the worst of 30 samples at ss_hot is 6.52 dB on the schematic, which leaves about 0.5 dB for the plan's 1 dB of extraction loss.
     - high
     - E is not adopted. A to C are.
     - ``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30`` (section Gain of the schematic study); the extracted run is not made (``pegab:review_gain_ss_hot``).
   * - R4.3
     - The quiescent current at ff_cold over 30 samples is 1.909 mA with A to C and 1.94 mA with E, over the plan's 1.9 mA target and under the 2 mA limit.
     - medium
     - E is not adopted. The target stays missed with A to C (section Quiescent current of the schematic study).
     - ``signoff sim signoff/predriver.toml parts --schematic --corner ff_cold --samples 30``.
   * - 20
     - Enable over mismatch on the first schematic: 21 of 30 samples over 200 ns at ff_cold (worst 645 ns) and 6 of 30 at ss_hot (worst 823 ns), after nine changes to the precharge. Charge left on the output gates' 10 pF couplings decays through 30 kohm, the stage 1 differential offset builds up after the clamps let go, and the output common-mode loop corrects in one direction only. The locked enable row had no samples, so signoff could not see it.
     - high
     - The locked row runs 10 samples, and the enable bench runs one copy of the block twice in one deck, held enabled and then stepped, so that each sample is compared with itself. The architecture was chosen again (route 3, schematic study, section Architecture).
     - On the first schematic the locked row's 10 samples at tt give 134 to 194 ns for 7 samples, 445 ns for one, and no figure for two that have not settled at 1 us (``signoff sim signoff/predriver.toml enable --schematic --corner tt --samples 10``). Route 3 on the study's benches gives 100 to 106 ns over 10 samples at ss_hot and 78 to 133 ns at ff_cold (``signoff sim signoff/routes.toml dc ac enable --schematic -D route=route3 --corner ss_hot,ff_cold --samples 10``). The schematic is not yet rebuilt on route 3 (``pegab:miss:enable-mismatch``, ``pegab:route3_schematic``).
   * - 21
     - The DC-coupled route in its first sizing: 70 uA folded branches drive about 2 pF a gate node, so the output saturated near -2.5 dBm at tt and -11 dBm at ss_hot; 2.44 mA over 10 samples at ff_cold; the common-mode loop oscillated until compensated.
     - high
     - Route 1 was put on the project's benches with the on-chip termination, a PMOS input pair at the pins' 0 V, compensated common-mode loop and clamped gate lines. With its cascode current doubled its P1dB rose by 2.4 to 3.9 dB, but the current went to 2.14 mA, and it still misses the gain. It is not chosen.
     - The route table of the schematic study, section Architecture (``-D route=route1``): P1dB +0.45, -3.83 and +2.44 dBm at tt, ss_hot and ff_cold, and the changes tried on it.
   * - 22
     - Route 1 with the on-chip termination gives -1.4 dB at ss_hot; twice and three times its currents give 3.4 and 5.8 dB for 2.05 and 2.58 mA at ff_cold; its output current follows VDD and the process more than IBIAS.
     - high
     - Route 1 had to show 8 dB at ss_hot within 1.9 mA at ff_cold before it could be chosen. It gives 3.41 dB at ss_hot without mismatch and 2.63 dB at worst of 10, at 1.94 mA at ff_cold; a doubled first stage with a stronger bias line reaches 6.52 dB at worst of 10 at ss_hot for 3.09 mA at worst of 10 at ff_cold. It is not chosen.
     - The route table and its list of changes tried (schematic study, section Architecture).
   * - 23
     - Route 1's DC gain is at least its gain at 100 MHz, so each sample's input offset drives DC current through the 100 ohm load (1.44 to 2.44 mA over 10 samples at ff_cold).
     - high
     - Shown again on the project's benches: one sample had 65 mV of output offset and 0.65 mA more current, and 4 of 10 samples exceed 2 mA at ff_cold. Route 3, which is chosen, holds each output gate at the DC point of a diode of its own branch, so an input offset does not reach the load as DC current; its quiescent current spans 1.62 to 1.83 mA over the same 10 seeds at ff_cold.
     - The dc bench over 10 samples at ff_cold on routes 1 and 3 (``signoff sim signoff/routes.toml dc --schematic -D route=ROUTE --corner ff_cold --samples 10``). The 30 samples of the locked row are run on the rebuilt schematic.
   * - 24
     - Route 1's power-down current is 1.96 uA at ff_cold, from a 5 Mohm input common-mode divider and from floating class-AB devices whose gate line floats.
     - high
     - Route 1 as built takes the inputs at their DC level, needs no divider, and clamps both class-AB gate lines to their rails: 0.074 uA at worst. Route 3 pulls every mirror gate and both gate nodes of each side to their rails: 0.12 uA at ff_cold (3.6 V) and 125 C.
     - The dc bench's power-down row at the nine points on each route (route table).
   * - 25
     - Route 2 as first written: shorting each output gate's bias resistor to a plain replica line hangs the 10 pF coupling on that line, which then takes 237 to 657 ns at ss_hot.
     - high
     - Route 2 as built couples its output gates through 2.5 and 3.5 pF with a corner near 5 MHz and sets stage 1 by feedback; it meets the enable row (172 ns at worst of 10 at ss_hot) but its lines are followers strong in one direction only. Route 3, which is chosen, has no coupling capacitor on the output gates, and the bias of its input pairs' gates needs no accuracy because the tails set the currents.
     - The route table (``-D route=route2`` and ``-D route=route3``).
   * - 26
     - CI budget: an extracted netlist with one device a finger runs 19 times slower a level, which would put 30 enable samples at one corner near 5 hours on 8 cores.
     - high
     - The locked enable row runs 10 samples, and the 30-sample enable runs stay outside CI. Route 3 settles within 140 ns at every corner and sample run, so its enable bench can be cut below its present 1 us by count once it is rebuilt. The extracted speed is to be measured on a laid-out piece before the layout fixes bench lengths.
     - Not run yet; the layout is not drawn (``pegab:predriver_layout``).
   * - 27
     - The datasheet overstated the block: enable met at every crossing and tone, IBIAS drawn only with EN high, and no word on EN's level, power-up or device voltage near P1dB.
     - medium
     - The datasheet and study were narrowed.
     - Documents only.
   * - R5.1
     - The output common-mode loop of route 3 is unstable on some mismatch samples. With no drive, the output common mode of ss and -40 C sample 3 oscillates at about 16 MHz with 171 mV peak to peak from 1.0 to 1.4 us after EN, and ff_cold sample 4 rings at 266 mV until about 1.5 us. By Tian's method the margin is -44.7 degrees at ss and -40 C sample 4 and 8.4 degrees at ff_cold sample 4, against 29 to 37 degrees without mismatch. Each amplifier diode carries the difference of two nearly equal currents, 29 nA on that sample, which puts a pole near 1 MHz. Taking less offset current (5 units) keeps 37 degrees but draws 2.06 mA at worst of 30 samples at ff_cold and ff with wcs passives.
     - high
     - Partly mended. The correction devices are halved (20 fingers) and 3 units are taken from 4, so each diode carries about a unit on every sample; the damping diodes carry three times as much; VREF has its own divider. No sample oscillates now (at most 0.55 mV peak to peak at ss and -40 C and at ff_cold over 10 samples), and the margin over 10 samples is at least 40 degrees at tt and ss_hot, 49 at ff_cold, 45 at ss with bcs passives and 25 at ss and -40 C sample 4. The remaining shortfall comes from the self-bias loops' common mode, which rings near 6 to 8 MHz; the 45 degrees of the project's row are for the rebuilt schematic. The current stays within the target (1.88 mA at worst of 30 at ff_cold).
     - The review's scratch decks (Tian's method over 10 seeds, and the oscillation deck), run on the route as it now is on 2026-12-23; they are not kept in the repository. ``signoff sim signoff/routes.toml dc ac --schematic -D route=route3 --corner ff_cold,ss_hot --samples 30``. A committed loop bench comes with the rebuilt schematic (``pegab:route3_cm_margin``).
   * - R5.2
     - IM3 of route 3 misses the stretch row: -18.9 dBc at ss_hot (lower side; -34.3 dBc upper), -28.4 dBc at tt, -37.2 dBc at ff_cold. With the two tones at ss_hot the output common mode swings from 1.40 to 1.71 V at the 10 MHz beat.
     - medium
     - Not mended; the fix of R5.1 leaves it at -19.0 dBc. IM3 is a stretch row, and the attempts belong to the large-signal work on the rebuilt block.
     - ``signoff sim signoff/routes.toml twotone --schematic -D route=route3 --corner tt,ss_hot,ff_cold`` on the version before the review's fixes (``pegab:im3_stretch``).
   * - R5.3
     - Under moderate drive the output common-mode loop of route 3 runs out of range: at ff_cold with -8 dBm available the output common mode settles at 0.92 V against 1.86 V, with the NMOS correction off and the PMOS correction at its maximum, and the gain expands by 2.3 dB. The study's table gave only the largest level, which hides this, and contradicts its claim that the tie keeps the output devices' average currents close.
     - medium
     - Not mended; P1dB still clears its limit (+8.64 dBm at ss_hot). The study's table now gives the lowest output common mode over the sweep (0.76 V at ff_cold after the fixes of R5.1), and the claim is narrowed. This is finding 19 on the new route.
     - ``signoff sim signoff/routes.toml dc ac enable p1db --schematic -D route=route3 --corner tt,ss_hot,ff_cold --samples 0`` (``pegab:output_cm_drive``).
   * - R5.4
     - The current sources of the gate buffers and of the common-mode amplifier lack headroom at ss_hot (Vds 0.13 and 0.16 V against a Vdsat near 0.23 V, the offset source in triode), and the buffers' input currents move VREF 62 to 97 mV above VDD/2.
     - low
     - Mended. The buffers' diodes are twice as wide, the taps sit at 0.58 and 0.42 VDD instead of 0.62 and 0.38, and VREF has a divider of its own: VREF is VDD/2 within 2 mV at the three corners.
     - A scratch operating-point deck of the route at tt, ss_hot and ff_cold, 2026-12-23, not kept.
   * - R5.5
     - Route 3's start window does not leave every node at its DC point: after DW ends the output amplitude overshoots by up to +1.98 dB at ss with bcs passives (sample 8), ringing near 7.7 MHz, and ss and -40 C sample 4 takes 186.6 ns, set by a -0.52 dB dip at 280 ns while its common mode oscillates.
     - medium
     - Partly mended: the oscillation of R5.1 is gone, and without mismatch the crossings give 65 to 118 ns. Windows that track the circuit's own start, and the enable time over samples at the crossings, are for the rebuilt schematic.
     - ``signoff sim`` of a scratch copy of ``signoff/routes.toml`` with the crossings' corners, dc, ac and enable, on the route as it now is, without mismatch (schematic study, section Route 3).
   * - R5.6
     - The common mode of route 3's self-bias loop A has 38 to 44 degrees of margin against 61 to 64 degrees for its differential mode, because the damping node ZP is shared by both sides.
     - low
     - Partly mended: the damping diodes carry three times as much, which lowers ZP's impedance. The margins were not measured again.
     - Not run again after the change.

The fourth review did not simulate change D (mirror-current delays, not adopted), the charge injection of the release switches or the loading of the line followers under change B, and did not run the loops' phase margins, P1dB or the power-down current. The block's own benches on the changed schematic include the switches and followers as drawn, and ``signoff run signoff/predriver.toml`` runs the last three rows (the specification table of the datasheet).

The fifth review did not run P1dB, two tones or PAE over samples, loop margins under drive, the enable time over 30 samples at the crossings, short EN pulses or supply steps, or the output offset over mismatch.
