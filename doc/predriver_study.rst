Pre-driver schematic study
==========================

This study holds the pre-driver's schematic to the budgets of the plan at every corner, before any layout is drawn. The schematic is written from ``blocks/predriver/predriver.py`` (``make schematics``), its output devices come from ``blocks/predriver/sizes.toml`` (``make sizes``, see the sizing guide), and every figure below names the command that made it. Commands run from the repository's root after ``make netlists``.

Design
------

The signal path follows the plan: a terminated input, a complementary current-reuse stage 1 on each side, and a complementary output stage. The sizes are in the table. Both stages are AC-coupled through 10 pF cmim capacitors and biased through rppd resistors from bias lines.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Quiescent current at tt
   * - M1N, stage 1 NMOS
     - 60 fingers of 3.5 um, L 0.45 um
     - 0.311 mA (line N1, 14 units, replica 1:20)
   * - M1P, stage 1 PMOS
     - 80 fingers of 3.625 um, L 0.40 um
     - 0.244 mA (line P1, 11 units, replica 1:20)
   * - M1C, stage 1 correction PMOS
     - 18 fingers of 3.625 um, L 0.40 um
     - the rest of M1N's current, set by the stage 1 loop
   * - M2N, output NMOS
     - 80 fingers of 1.75 um, L 0.45 um
     - 0.378 mA (line N2, 17 units, replica 1:20)
   * - M2P, output PMOS
     - 80 fingers of 4.25 um, L 0.40 um
     - 0.302 mA (line P2, 17 units, replica 1:16)
   * - M2C, output correction PMOS
     - 20 fingers of 4.25 um, L 0.40 um
     - the rest of M2N's current, set by the output loop
   * - RL, stage 1 load
     - rppd, 7 kohm a side
     -
   * - bias resistors
     - rppd, 30 kohm to every gate
     -

A mirror unit carries IBIAS/9. Each bias line is a replica of the device it biases, at the same finger width and length, held at the VREF drain voltage by a cascode, with a follower that drives the line (G) and a second, matched follower (GS) that feeds the precharge drivers only. Every current leg is cut in power-down and the gates are held at the rails.

Two common-mode loops depart from the plan in how they correct. The stage 1 loop compares the centre of the stage 1 outputs with VREF and drives a DC-coupled correction PMOS at each stage 1 output, like the output loop, instead of trimming the P1 line. A trim of the line would have to act through the 30 kohm and 10 pF gate network, a pole near 0.5 MHz, and it set the recovery of the stage 1 outputs after enable. The tap of the stage 1 load is a 2 pF capacitor with no driver. At DC the centre carries no current, because the loop holds the outputs' centre at VREF, and the load's centre is a virtual ground for the differential signal. Both loops are current-mode amplifiers whose diode on the VREF side is the gate of the correction devices, so each has one node inside the loop besides the stage output.

Enable
~~~~~~

EN is buffered by sg13_hv inverters and starts a chain of RC delays (rppd and cmim, each capacitor emptied at once while EN is low). The delays give the windows of the precharge, listed below at tt. Their length follows the process, because the RC and the inverter thresholds move with it, and the chain gives 163 ns for the last window at ss_hot and 100 ns at ff_cold (``python blocks/predriver/study.py --corner ss_hot``).

.. list-table::
   :header-rows: 1

   * - Window
     - At tt, after EN
     - What it does
   * - HOLD
     - until 27 ns
     - holds every gate at its rail while the stage 1 outputs are charged
   * - PX
     - until 100 ns
     - clamps both stage 1 outputs and the tap to a 600 ohm divider at VDD/2
   * - PB
     - 27 to 126 ns
     - connects every gate to a precharge driver, a unity-gain OTA that follows the line's GS copy
   * - PK
     - until 121 ns
     - ties both stage 1 outputs to the tap, so that the stage 1 loop settles their centre while the differential part stays clamped
   * - PU
     - until 132 ns
     - biases the precharge drivers from resistor-fed diodes
   * - RB
     - from 126 ns
     - connects the 30 kohm bias resistors

The drivers follow a copy of each line rather than the line itself, because the drivers' gate charge and their turn-off kick the lines, whose followers carry 4.4 uA. Their mirror loads are sized to the current density of the device each one precharges, which brings their offset under 2.6 mV at all three corners. The tap clamp is released before the drivers, so that the stage 1 outputs can move towards their own common mode while the output gates are still held. They do not get there: at ss_hot the stage 1 common mode is still 35 mV from its end when the drivers let go (case R3.2 of the design review, and the section Enable time below).

Quiescent current
-----------------

The current is read at the VSS pin, so it counts IBIAS and every part of the block. The parts bench (``benches/predriver_parts.sch``) runs a copy of the block with a supply pin for each part beside the block itself, and both give the same total at every corner without mismatch. The nominal figures come from ``signoff sim signoff/predriver.toml parts --schematic --corner CORNER``, and the worst of 30 samples from the same command with ``--samples 30``.

.. list-table::
   :header-rows: 1

   * - Part, in mA
     - ss_hot
     - tt
     - ff_cold
     - ff_cold, 30 samples
   * - signal path (both stages, both sides, correction devices)
     - 1.198
     - 1.353
     - 1.526
     - 1.375 to 1.746
   * - bias lines and the IBIAS reference mirrors
     - 0.101
     - 0.114
     - 0.129
     - 0.122 to 0.138
   * - common-mode amplifiers
     - 0.034
     - 0.039
     - 0.044
     - 0.041 to 0.047
   * - VREF divider and VREFB buffer
     - 0.007
     - 0.009
     - 0.011
     - 0.010 to 0.012
   * - IBIAS
     - 0.009
     - 0.010
     - 0.011
     - 0.011
   * - EN logic and precharge, static
     - 0.00002
     - 0.000002
     - 0.000002
     - 0.000002
   * - total at the VSS pin
     - 1.350
     - 1.525
     - 1.721
     - 1.534 to 1.955

Everything but the signal path draws 0.195 mA at ff_cold, within the plan's 0.2 mA. The worst of 30 samples at ff_cold is 1.955 mA, which meets the 2 mA limit but misses the 1.9 mA target. Its spread (sigma 0.108 mA) comes from the signal path, because the stage currents follow the replica mirrors, and each replica is a few fingers against the main device's 60 to 80. A first version with 17 units on the output lines reached 2.019 mA at ff_cold, over the limit, so both output lines were cut to 16 units, which costs about 0.3 dB of gain. The locked row holds 30 samples at tt, 1.68 mA at worst in ``signoff run signoff/predriver.toml`` on 2026-12-23, and the project's row ``iq_corners`` holds the limit at every corner without mismatch (1.72 mA at ff_cold in the same run).

Gain
----

The figures without mismatch and the 30 samples at tt come from ``signoff run signoff/predriver.toml`` on 2026-12-23 (rows ``gain_corners`` and ``gain_db``), and the 30 samples at ss_hot from ``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``. The gain falls to its least at ss_hot, so ff_cold was not run with mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - gain, no mismatch
     - 7.59 dB
     - 12.10 dB
     - 15.69 dB
   * - gain, 30 samples
     - 7.07 to 8.24 dB (sigma 0.32 dB)
     - 11.49 to 12.88 dB
     - not run

The worst of 30 samples at ss_hot, 7.07 dB (``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``), meets the 6 dB limit and misses the 8 dB target of the plan by 0.9 dB. The correction device at the stage 1 outputs costs about 0.7 dB of it by estimate, because its drain resistance (near 54 kohm at 60 uA and L = 0.40 um) loads the stage 1 output, whose load is 4.8 kohm at 100 MHz. The cut of the output lines to 16 units costs 0.3 dB (7.90 dB at ss_hot with 17 units, from the same command without samples).

Stage 1 offset against its swing
--------------------------------

The parts bench prints the differential DC offset between the two stage 1 outputs, and the stage 1 swing that an output of +3 dBm (0.632 V differential peak) needs, from the ratio of the stage 1 and output amplitudes at 100 MHz.

.. list-table::
   :header-rows: 1

   * - Corner, 30 samples
     - stage 1 offset, worst
     - stage 1 swing at +3 dBm out
     - a third of the swing
   * - ss_hot
     - 112 mV (sigma 43 mV)
     - 2.12 V differential
     - 0.71 V
   * - ff_cold
     - 260 mV (sigma 103 mV)
     - 1.13 V differential
     - 0.38 V

The offset stays under a third of the swing at both corners. The ratio is a small-signal figure, and the p1db bench will replace it with the swing at P1dB.

Enable time
-----------

The enable bench steps EN and IBIAS together at 100 ns, from the DC point with EN low, and compares the output amplitude at 100 MHz period by period with a copy of the block held enabled in the same deck (``pegab.rf.measure enable``). ``signoff run signoff/predriver.toml`` on 2026-12-23 gives 134.5 ns at tt, 170.1 ns at ss_hot and 104.9 ns at ff_cold, each under the 200 ns limit.

The enable time splits into the windows of the one-shot and the charge each window moves, estimated as charge over current at ss_hot with IBIAS at 9 uA. The node times come from ``python blocks/predriver/study.py --corner ss_hot``, which runs the enable bench without the tone and prints, for each node, when it stays within 5 mV and 1 mV of the copy held enabled, and where each window ends.

.. list-table::
   :header-rows: 1

   * - Term
     - Charge over current
     - Simulated, within 5 mV
   * - VNB, the NMOS mirror reference (about 0.23 pF to 0.78 V from 9 uA)
     - 20 ns
     - 30 ns
   * - VPB, the PMOS mirror reference (about 0.27 pF to 0.86 V from 9 uA)
     - 26 ns
     - 49 ns
   * - bias lines (replica drain D and the followers)
     - about 12 ns after the references
     - 163 to 173 ns, because the lines follow VREF, which settles with the 400 kohm divider
   * - stage 1 outputs, precharged to VDD/2 from VDD (about 44 pF over 1.5 V from the 600 ohm divider, about 2.5 mA)
     - 26 ns
     - within the PX window, which ends at 129 ns
   * - the stage 1 common-mode loop after PX (X node time constant over the loop gain)
     - about 34 ns
     - within the PK window, which ends at 155 ns
   * - the output gates, slewed by their precharge drivers into about 22 pF (both sides' gates and 10 pF couplings), 0.72 V for G2N and 0.66 V for G2P; the drivers' tails mirror the pulse bias, about 0.14 mA in each 15 kohm-fed diode, by 6 (NMOS gates) and 3 (PMOS gates)
     - 19 ns (NMOS) and 35 ns (PMOS)
     - not within 5 mV at 500 ns: G2N and G2P are 19 and 21 mV from the copy held enabled
   * - the last window (PB), then the output settling
     - PB ends at 163 ns
     - 170.1 ns, the enable time

The output gates do not reach their lines within the precharge window, and the output common-mode loop, whose correction gate VC2 is 559 mV from the copy held enabled at 500 ns in the same run, holds the output common mode with its correction device off. The enable time passes without mismatch because the output amplitude is within 0.5 dB of the held copy while these nodes are still away from it. The charge-over-current estimate of the output gates counts the slew of the drivers' tails only. A run with the signals of one sample written out (seed 6 at ss_hot, below) shows the gates settling after the slew with a time constant near 40 ns, while the stage 1 outputs, which the couplings tie to the gates, still move under the clamp; the estimate does not count either.

Enable time over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws the mismatch of every device instance apart, so a copy held enabled in the same deck has its own gain, which differs from the stepped copy's by about 0.3 dB at one sigma, the size of the 0.5 dB band. The mismatch runs therefore compare each sample with its own amplitude over the last ten periods of a 1.5 us run: ``python blocks/predriver/study.py --corner CORNER --samples 30 --jobs 3``. A sample whose amplitude still drifts by more than 0.05 dB over those periods has no figure and counts as not settled. A slower drift passes, and the third review showed a sample whose figure read 6 to 7 ns shorter this way than against a copy held high with the same seed (case R3.7 of the design review).

.. list-table::
   :header-rows: 1

   * - Corner, 30 samples
     - within 200 ns
     - over 200 ns
     - not settled at 1.5 us
     - median of those with a figure
     - worst with a figure
   * - ss_hot
     - 7
     - 16
     - 7
     - 333 ns
     - 1010 ns
   * - ff_cold
     - 8
     - 9
     - 13
     - 203 ns
     - 802 ns

This misses the budget badly: without mismatch the block enables in 170 ns at ss_hot, and with it most samples take 300 ns to over 1 us, or still move by more than 0.05 dB over the last ten periods at 1.5 us. The miss is listed as ``pegab:miss:enable-mismatch``, and the study's finding in the design review names it.

One failing sample at ss_hot was run again with its inner signals written out (seed 6, a copy of the deck that ``study.py`` writes, with the gate errors against their lines, both loops' correction gates and the output common mode added). It shows three causes that add up:

- The output gates' precharge has not finished when the drivers let go: their error from the line is 94 mV at 100 ns after EN and 20 mV at 140 ns, and the window ends at 163 ns.
- When the stage 1 clamp opens at 155 ns, the stage 1 differential offset of that sample (27 mV at the end, 54 mV in its first periods) reaches the output gates through the 10 pF couplings once the drivers let go. The gates then recover only through their 30 kohm bias resistors and the slow drift of the stage 1 offset itself, which follows the stage 1 gates back to their lines with a time constant of several hundred ns.
- The output common-mode loop can only add pull-up current (0 to about 140 uA a side), so a gate error near 10 mV takes it out of its range. In seed 6 the output common mode sits near 2.9 V, with the correction device off, until about 1 us after EN.

Making the line followers four times larger in area, so that the copy that feeds each driver matches the line better, did not help: 5 of the first 6 samples at ss_hot still took over 200 ns (173 to 768 ns). A redesign of the precharge and of the output common-mode correction is the next step. The locked enable row holds the block without mismatch, and the row is met there at all three corners.
