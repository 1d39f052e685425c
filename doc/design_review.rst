Design review
=============

This table carries every fault found by the reviews of the plan, with the case that shows it, its severity, what was done, and the test or run that covers it. Findings 1 to 11 come from the first review of the plan, which simulated each case with the kit's hv models. Cases R2.1 to R2.4 come from a second review, which read the plan and the specification and simulated nothing. A covering test or run that does not exist yet says so, and the open item has its row in ``signoff/pending``.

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
     - Not written yet: the ac bench of the schematic study at ss_hot, and the gain row after extraction (pending rows ``pegab:predriver_study`` and ``predriver:spec:gain_db``).
   * - 2
     - A class-A first stage at 0.3 mA into 1 kohm swings at most 0.3 V per side, while the output gates need 0.6 to 0.7 V, so P1dB came out near -9 dBm against +3 dBm.
     - high
     - A class-AB first stage whose peak current exceeds its quiescent current, with a budget line for stage 1 swing at 1.3 times the needed gate swing at ss_hot.
     - Not written yet: the p1db bench at ss_hot and the output P1dB row (``pegab:predriver_study``, ``predriver:spec:op1db_dbm``).
   * - 3
     - A plain hv mirror at L = 0.45 um reads 22 to 32 % high with its output at VDD/2 and its diode at 0.75 V, which puts the quiescent current at 2.0 mA at tt and 2.3 mA at ff_cold.
     - high
     - Replicas are held at the drain voltage of the device they mirror, and the 2 mA limit is budgeted at ff_cold with IBIAS at 11 uA and the worst of 30 samples.
     - The mirror bench of ``signoff/primitives.toml`` prints the ratio error of every mirror size with the output at the diode's voltage and at VDD/2, after extraction at all three corners (``doc/primitives.rst``). It shows 7 to 16 % at VDD/2 for the NMOS sizes at L = 1 um and 3.6 % at L = 2 um, against 0.05 % with the drain matched. The pre-driver's dc bench with 30 samples is not written yet (``predriver:spec:iq_ma``).
   * - 4
     - Mirror gates pulled to VSS in power-down collapse the reference node when EN rises, and VBN then has to recharge about 5 pC, so the enable time exceeds 200 ns at ss_hot.
     - high
     - Legs are cut in their drain or source path, a one-shot precharges every node behind a coupling capacitor, and the enable time is budgeted as charge over current at ss_hot with 9 uA.
     - Not written yet: the enable bench at ss_hot from the DC point with EN low, and the slowed-enable planted fault (``predriver:spec:t_enable_ns``, ``predriver:faults``).
   * - 5
     - The input common-mode node floated in power-down behind 100 pF DC blocks and took 1.5 to 6 us to recover.
     - high
     - The input termination's centre is tied to VSS and stage 1 is AC-coupled, so no input node needs recharging.
     - Not written yet: the enable bench with 100 pF DC blocks in the source (``predriver:spec:t_enable_ns``).
   * - 6
     - Counting only the VDD pin left the 10 uA IBIAS current out of the power-down current, which then passed at ten times its limit.
     - high
     - IBIAS flows only while EN is high, and the quiescent and power-down currents are read at the VSS pin.
     - Not written yet: the dc bench (``predriver:spec:ipd_ua``).
   * - 7
     - A CMFB loop closed through the AC-coupled PMOS gate network has a phase margin of at most 22 degrees, under 18 at ff_cold.
     - high
     - The CMFB amplifier drives a small DC-coupled correction device at each output, with no coupling capacitor in the loop.
     - Not written yet: the common-mode loop bench (``pegab:cmfb_loop_bench``).
   * - 8
     - Taking the first swept level that is 1 dB compressed, with 2 to 2.5 dB steps, reads P1dB 1.1 to 1.8 dB high.
     - high
     - P1dB is interpolated in dB between the bracketing levels with steps of 0.5 dB near compression, and the measurement fails when nothing compresses or the first level already does.
     - ``tests/test_rf_measure.py``: ``test_p1db_by_hand`` and ``test_p1db_interpolates_below_the_first_compressed_level`` against a closed-form cubic compression curve, ``test_coarse_steps_around_compression_fail``, ``test_sweep_that_never_compresses_fails`` and ``test_sweep_that_starts_compressed_fails``. The p1db bench of the pre-driver is not written yet (``predriver:spec:op1db_dbm``).
   * - 9
     - Reading the settled amplitude at the end of the enable window takes any tail slower than the window as settled.
     - high
     - The reference is a run with EN held high, and the measurement fails when the window's end is not within 0.1 dB of it.
     - ``tests/test_rf_measure.py``: ``test_enable_time_by_hand`` on an exponential envelope against its closed form, ``test_envelope_slower_than_the_window_fails`` and ``test_tail_slower_than_the_window_fails``. The enable bench of the pre-driver is not written yet (``predriver:spec:t_enable_ns``).
   * - 10
     - The kit's KLayout LVS deck extracts ptap1 and ntap1 as devices and puts bulks on the tap's net, so every primitive fails against a schematic without taps, and its script exits 0 on a mismatch.
     - high
     - Each size's wrapper schematic holds a ptap1 or ntap1 instance with the area and perimeter that the ring code reports, and the bulks on the tap's net. The instance states the values in its own LVS line, because the kit symbol rounds them to four digits, which the deck reads as a mismatch. ``pegab.klvs`` reads the outcome from the LVS database.
     - ``make klvs`` runs the kit's deck on every primitive size and passes only on an exact match read from the LVS database. ``tests/test_klvs.py`` covers it: a netlist with one device one grid step too wide fails (``test_one_grid_step_too_wide_fails``), a netlist without its tap fails (``test_missing_tap_fails``), and a missing, empty, garbled or truncated database, a deck that writes none, crashes or times out, all fail. ``tests/test_wrappers.py`` compares each reported ring area and perimeter with a hand calculation from the ring's outline. The planted fault ``wrapper_tap_rounded`` of ``signoff/primitives.toml`` leaves the tap with the kit symbol's rounded area and perimeter, and ``make klvs`` catches it. The whole pre-driver is not built yet, so the deck has not run on it (``pegab:review_ring_net``).
   * - 11
     - At +3 dBm the ideal class-B bridge reaches 15 % drain efficiency and the PAE at most about 10 %, so the 20 % stretch row needs about +9 dBm at P1dB.
     - medium
     - The analysis stays in the schematic study with its attempts, and the row is printed as unmet until it is met.
     - Not written yet: the p1db bench's ``pae_pct`` figure and the study's record of attempts (``predriver:spec:pae_pct``, ``pegab:predriver_study``).
   * - R2.1
     - The quiescent limit of 2 mA holds at every corner, ss_hot included. With 0.3 mA set aside for bias, CMFB and mismatch, about 1.7 mA is left for the signal path at ss_hot, where a gm-holding bias wants more current. Scaling the half-circuit's 6.8 dB at 1.9 mA with gm about I^0.7 gives about 5.4 dB before extraction, under the 6 dB row.
     - high
     - None yet, because the pre-driver is not built. Its schematic study must budget the quiescent current at ss_hot with bias, CMFB and mismatch counted, and show stage 1 reaching the gain target at that current before the bias is designed.
     - Not run yet (``pegab:review_gain_ss_hot``).
   * - R2.2
     - The crossings run only the dc bench, whose two rows have upper limits alone, so a block starved of headroom at ss and -40 C passes with a low current while its gain, enable time and P1dB are never measured there.
     - high
     - None yet, because the pre-driver is not built. The crossings are to run the dc, ac and enable benches, and p1db once on the schematic netlist, each held to its locked limit.
     - Not run yet (``pegab:review_crossing_benches``, ``pegab:crossings``).
   * - R2.3
     - A ptap ring left unconnected to VSS in the pre-driver's layout passes signoff's LVS (taps are wires, so Magic joins it through the substrate), the extracted benches and the guard-ring rule, which checks shape and not net.
     - high
     - None yet, because the pre-driver is not built. ``pegab.klvs`` now runs the kit's KLayout LVS, which extracts taps as devices, on every primitive size; it is to run on the whole pre-driver too, with its ptap1 and ntap1 instances in the schematic, and fail on any mismatch.
     - Not run yet on the pre-driver (``pegab:review_ring_net``).
   * - R2.4
     - No planned run reaches ff at 125 C and 3.6 V, the worst point for power-down current, so a leaky switch could pass the 1 uA row at all three corners.
     - high
     - None yet, because the pre-driver is not built. That point is to be added to the crossings, with the dc bench run on the extracted netlist against the 1 uA limit.
     - Not run yet (``pegab:review_ipd_ff_hot``).
