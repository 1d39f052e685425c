Pre-driver schematic study
==========================

This study holds the pre-driver's schematic to the budgets of the plan at every corner, before any layout is drawn. Every figure names the command that made it, and commands run from the repository's root after ``make netlists``.

The first schematic met every binding row at the three corners without mismatch but missed the enable time over mismatch. Section Architecture compares three routes on reduced benches and chooses the one that the next schematic is built on. The sections after it describe the first schematic, which is written from ``blocks/predriver/predriver.py`` (``make schematics``) with its output devices from ``blocks/predriver/sizes.toml`` (``make sizes``, see the sizing guide).

Architecture
------------

The routes were compared as whole blocks on reduced benches, before any of them is drawn as a schematic. Each route is a SPICE netlist in ``blocks/predriver/routes/`` with the block's pins, kit devices only (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim) and the on-chip termination. ``signoff/routes.toml`` runs the block's own dc, ac and enable benches on the route named by ``-D route=``, and the short p1db sweep ``benches/predriver_p1db_short.sch``, which is the p1db bench with 16 levels held 300 ns each. Source, DC blocks and load are the specification's. The enable bench runs each sample twice in one deck, held enabled and then with EN and IBIAS stepped, so every enable time compares a sample with itself. The power-down row runs each corner at -40, 27 and 125 C. The figures come from these two commands, run on 2026-12-23:

.. code-block:: console

   $ signoff sim signoff/routes.toml dc ac enable p1db --schematic -D route=ROUTE --corner tt,ss_hot,ff_cold --samples 0
   $ signoff sim signoff/routes.toml dc ac enable --schematic -D route=ROUTE --corner ss_hot,ff_cold --samples 10

The samples are the first 10 fixed seeds of signoff at each corner. The twotone bench and P1dB over samples were not run on any route.

Routes
~~~~~~

Route 1 (``route1.spice``) has no coupling capacitor inside the block. A PMOS input pair takes the pins at their DC level of 0 V, folds into NMOS cascodes, and drives each side's two output gate nodes through a floating class-AB control (an NMOS and a PMOS in parallel whose gates are held by replica stacks). A 15 kohm resistor between the two sides' gate nodes bounds the DC gain, and the output common-mode loop trims the top current sources in both directions. Every gate node and line is clamped to its rail in power-down.

Route 2 (``route2.py``) keeps the current-reuse signal path of the first schematic and makes its couplings settle by construction. Stage 1 on each side is one complementary pair (M1N and M1P) with a shared gate fed through 16 pF from the pin, on a cascoded PMOS current source whose source node is bypassed by 20 pF. It biases itself through 35 kohm from its output X to its gate, so its DC point is set by feedback and its differential offset is the input mismatch (-3.0 to +4.6 mV over the 10 samples at ss_hot and ff_cold) rather than the current mismatch in a load. The output gates are coupled through 2.5 and 3.5 pF and biased through 11.5 and 8.4 kohm from the replica lines, a corner near 5 MHz. The output common-mode loop drives a PMOS and an NMOS correction device, with a booster that adds current once the output common mode leaves a band of 8 % of VDD around VREF. Three windows from two RC delays hold the gates at their rails, then connect them straight to their lines, and keep stage 1 a diode until about 116 ns at tt.

Route 3 (``route3.py``) has two complementary branches on each side, each DC-coupled to one output gate. Branch A is one half of an NMOS pair and a PMOS whose gate is fed back from its own drain XP through 30 kohm, so that at DC it is a diode carrying its half of the pair's tail current. XP drives the output PMOS, which is a mirror of that diode at the same finger and length, so the output stage's quiescent current is a fixed multiple of IBIAS by construction. Branch B is the mirror image, a PMOS pair half and a self-biased NMOS driving the output NMOS gate XN. All four stage 1 gates are AC-coupled from the pin, and the input pairs' gate bias only has to keep the pairs in saturation, because the tails set their currents. Section Route 3 below gives the design.

.. list-table:: Routes at tt / ss_hot / ff_cold, and over 10 samples
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Route 1
     - Route 2
     - Route 3
   * - quiescent current (mA)
     - 1.70 / 1.50 / 1.94
     - 1.55 / 1.37 / 1.79
     - 1.50 / 1.27 / 1.74
   * - power-down current, worst of the nine points (uA)
     - 0.074
     - 0.17
     - 0.11
   * - gain (dB)
     - 8.83 / 3.41 / 12.68
     - 12.03 / 7.80 / 15.38
     - 12.71 / 8.02 / 16.61
   * - output P1dB (dBm)
     - +0.45 / -3.83 / +2.44
     - +6.06 / +3.64 / +6.76
     - +10.99 / +8.64 / +11.73
   * - PAE at P1dB (%)
     - 6.5 / 1.9 / 8.6
     - 16.3 / 11.4 / 16.9
     - 31.0 / 22.2 / 32.3
   * - output common mode at the largest level, +14 dBm available (V)
     - 1.47 / 1.33 / 1.54
     - 0.90 / 0.99 / 0.89
     - 1.54 / 1.57 / 1.67
   * - lowest output common mode over the sweep (V)
     - not read
     - 0.59 at ff_cold
     - 1.07 / 1.50 / 0.76
   * - enable time (ns)
     - 138 / 133 / 124
     - 125 / 155 / 129
     - 89 / 106 / 116
   * - quiescent current, worst of 10 at ff_cold (mA)
     - 2.31, 4 of 10 over 2 mA
     - 1.94
     - 1.81 (1.88 over 30)
   * - gain, worst of 10 at ss_hot (dB)
     - 2.63
     - 6.99
     - 7.51 (7.51 over 30)
   * - enable time over 10 at ss_hot, worst and median (ns)
     - 152, 147
     - 172, 156
     - 107, 105
   * - enable time over 10 at ff_cold, worst and median (ns)
     - 145, 132
     - 136, 130
     - 121, 116

The route 1 and route 2 figures come from the same two commands with ``-D route=route1`` and ``-D route=route2``. The route 3 figures are of the version after the review (design review, cases R5.1 to R5.6), and its 30 samples come from ``signoff sim signoff/routes.toml dc ac --schematic -D route=route3 --corner ff_cold,ss_hot --samples 30``.

Route 1 misses the gain row at ss_hot, the P1dB row at every corner and the quiescent current row over samples, each by a margin that more current does not close within 2 mA. Its first stage gives a gain of 6.1 into the gate nodes (4.2 mS into about 1.46 kohm at 100 MHz) and its output stage only 0.23 (5.1 mS into 50 ohm), so gain costs about 9 dB per mA. About 130 uA of cascode current slews some 1.5 pF of gate node, which sets the output P1dB. Its DC gain turns each sample's input offset into current in the load: one sample had 65 mV of output offset and 0.65 mA more current. Changes tried on it, each from the same commands on scratch copies: a three times wider input pair (+3.1 dB), cascode current doubled (P1dB +2.4 to +3.9 dB, 2.14 mA), the first stage doubled (7.15 dB at ss_hot, 2.47 mA at ff_cold), and both with a stronger bias line (6.52 dB at worst of 10 at ss_hot, 3.09 mA at worst of 10 at ff_cold, enable 215 to 219 ns at ss_hot). None meets gain and current together.

Route 2 meets every binding row at the three corners and over the samples too, with less room. Its P1dB at ss_hot clears the limit by 0.64 dB, because X sits at an NMOS gate-source voltage and stage 1 swings only about 0.5 V each way. Its enable time is the end of its last window plus a period, 172 ns at worst of 10 at ss_hot, over the 150 ns target, and ending the window earlier releases stage 1 before the bias references have settled (the second delay at 0.5 pF gave 165 to 174 ns). It misses the gain target (6.99 dB at worst of 10 at ss_hot) and the quiescent current target (1.94 mA at worst of 10 at ff_cold), and its output common mode falls to 0.59 V under drive at ff_cold. Its gate lines are followers, strong in one direction only, not the class-AB buffers the route asked for. Changes tried on it, each by the same commands on scratch copies: a 600 kohm feedback resistor (enable 209 to 261 ns, because X, with a low-frequency gain near 24, moved 100 to 145 mV when the window opened and recovered through 600 kohm), output gate resistors twice as large (8.36 dB at ss_hot, but up to 210 ns over 10 samples at ss_hot and every p1db level drifting), couplings for a 7 MHz corner with 25 kohm feedback (the common-mode loop at the end of its range under drive), and the booster, which is kept.

Route 3 is chosen. It meets every binding row at the three corners and over the samples, its enable time stays within 101 to 107 ns over 10 samples at ss_hot and 106 to 121 ns at ff_cold, and its P1dB clears the limit by 5.6 dB at ss_hot. The enable time no longer depends on a precharge that must beat mismatch: each bias node either has no accuracy to meet (the input pairs' gate level) or ends its start window at its own DC point (section Route 3). It misses one target of the plan, the gain at worst of 30 samples at ss_hot (7.51 dB against 8 dB). The quiescent current at worst of 30 at ff_cold, 1.88 mA, is within the 1.9 mA target. Its output common-mode loop has 40 degrees of phase margin at worst over 10 samples at tt and ss_hot, under the 45 degrees of the project's own row, which the rebuilt schematic must reach (design review, case R5.1).

Route 3
~~~~~~~

.. list-table:: Route 3 sizes, finger width times fingers, length
   :header-rows: 1

   * - Device
     - Size
     - Current at tt
   * - M1AN, NMOS pair half, branch A
     - 3.5 um x 24, 0.45 um
     - half of tail A, 250 units of IBIAS/9, 139 uA
   * - M1AP, self-biased PMOS, branch A
     - 4.25 um x 41, 0.40 um
     - the same
   * - M2P, output PMOS
     - 4.25 um x 100, 0.40 um
     - 100/41 of M1AP with its drain at the output, about 14 % more, 0.39 mA
   * - M1BP, PMOS pair half, branch B
     - 3.625 um x 28, 0.40 um
     - half of tail B, 250 units, 139 uA
   * - M1BN, self-biased NMOS, branch B
     - 1.75 um x 50, 0.45 um
     - the same
   * - M2N, output NMOS
     - 1.75 um x 80, 0.45 um
     - 80/50 of M1BN, whose drain sits at XN near 0.7 V, about 45 % more, 0.33 mA
   * - couplings, pin to each of the four stage 1 gates
     - cmim 5 pF
     -
   * - feedback of each self-biased gate, and damping of each X node
     - rppd 30 kohm; 20 kohm
     -
   * - damping diodes ZP and ZN, shared by both sides
     - 4.25 um x 6, 0.40 um; 1.75 um x 9, 0.45 um
     - 24 units each
   * - tie between XP and XN
     - cmim 2 pF
     -
   * - output correction devices, PMOS and NMOS at each output
     - 4.25 um x 20 and 1.75 um x 20
     - about 22 uA each at balance
   * - termination
     - rppd 52 ohm from each pin to VSS
     -

The self-biased device of each branch sets the DC level of its X node and so the output gate. Its feedback resistor and its gate's coupling capacitor form a loop with the X node, and a loop gain of about 40 made that loop ring near 10 MHz in a first version. Each X node therefore has a damping resistor of 20 kohm to a diode node (ZP, ZN) that a replica at the same current density holds at the X node's own DC level, so the resistor carries no DC current. The 2 pF tie between XP and XN gives both output devices one gate swing, which keeps their average currents close under drive: without it the XN swing was 1.46 times the XP swing at ff_cold with 50 mV a side from the source, and the output common mode fell to 0.38 V.

The output common-mode loop compares the centre of the outputs, through 10 kohm sense resistors, with VREF and drives a PMOS and an NMOS correction device at each output in opposite directions. A fixed current of 3 units is taken from each side of its 8-unit tail before it is mirrored 20 times, so that both correction devices carry about 22 uA at balance at tt and either one up to about 110 uA when the outputs move. Its diodes then always carry about a unit, which keeps their poles well above the loop's crossover; with 3.5 units taken and a ratio of 40, as first drawn, a diode could carry next to nothing on some samples and the loop oscillated (case R5.1 of the design review). The output NMOS is sized to be the weaker at every corner, because then the NMOS correction device takes the difference without adding to the quiescent current.

The input pairs' gates are biased through 2 kohm from class-AB followers of the divider taps VH (0.58 VDD) and VL (0.42 VDD). VREF has a divider of its own, so that the followers' input currents do not move it. In power-down the NMOS pair's gates rest at VDD and the PMOS pair's at VSS, so both pairs conduct as soon as their tails do, and the gates settle towards VH and VL with no accuracy needed. The termination, the 2 kohm bias resistors and the feedback paths together give the input 95 ohm differential at tt, 105 ohm at ss_hot and 86 ohm at ff_cold (real part at 100 MHz, from a scratch ac deck driving the pins directly).

EN starts two windows from RC delays (rppd and cmim, each capacitor emptied at once while EN is low):

.. list-table:: Start windows of route 3
   :header-rows: 1

   * - Window
     - Length at tt
     - What it does, and why it needs no accuracy
   * - BW
     - about 12 ns
     - charges VNB and VPB from the rails through two long devices; afterwards each node settles on its IBIAS diode within a few ns
   * - DW
     - about 90 ns
     - connects each self-biased gate straight to its X node, so that the device is a plain diode; when the switch opens the gate sits at the DC point of its own sample, and the feedback resistor carries no current

Without DW the self-biased gates slew through 30 kohm from their rails and the enable time is 351 ns at tt, 474 ns at ss_hot and 298 ns at ff_cold (DW cut to about 1 ns on a scratch copy, the first command above). Without BW the IBIAS diodes charge every mirror gate with 9 uA at ss_hot; in the version before BW, XN at tt came within 5 mV of its end only about 90 ns after EN. At the crossings of the specification's ranges (the corners of ``signoff/predriver_crossings.toml``, run with the dc, ac and enable benches on a scratch copy of ``signoff/routes.toml`` that adds them), the enable time is 105 ns at ss and -40 C, 65 and 118 ns at ff and 125 C (3.0 and 3.6 V), 111 ns at ss with bcs passives and 105 ns at ff with wcs passives, without mismatch. At ss with bcs passives the window is shortest against the slowest circuit, and the gain there is 7.04 dB. Over 10 samples the review found up to 187 ns at the crossings, on the version before its fixes (case R5.5).

Over 30 samples at ff_cold the quiescent current spreads with a sigma of 72 uA. A scratch deck that printed the current of each part over the same seeds, on a version that still had a PMOS cascode reference (22 uA more at ff_cold), put it in the output devices (sigma 38 uA for both PMOS, 50 uA for both NMOS), which follow the tail currents (sigma 13 and 16 uA), and in the correction devices (31 and 36 uA), which make up each sample's difference between its output PMOS and NMOS.

What route 3 still needs before it is signed off, and what was not run:

- the gain target at ss_hot, 7.51 dB at worst of 30 samples against 8 dB, which the rebuilt schematic sizes for;
- a phase margin of 45 degrees for the output common-mode loop at every corner and sample: the review's Tian's-method decks give 40 degrees at worst over 10 samples at tt and ss_hot and 25 degrees at ss and -40 C (case R5.1), and the self-bias loops' common mode rings near 6 to 8 MHz, which sets the loop's phase there;
- a committed loop bench for the route's loops;
- IM3, which misses the stretch row: the review's twotone runs gave -18.9 dBc at ss_hot, -28.4 dBc at tt and -37.2 dBc at ff_cold, on the version before its fixes (case R5.2);
- the output common-mode loop's range under drive, which runs out near -8 dBm available at ff_cold (0.76 V at its lowest, case R5.3);
- P1dB over samples, 30 samples of the enable time at every corner, and the crossings over samples;
- windows that track the circuit's own start at the crossings, because after DW the amplitude overshoots by up to 2 dB at ss with bcs passives and the enable time reached 187 ns over 10 samples at ss and -40 C on the version before the review's fixes (case R5.5).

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
     - rppd, 3 kohm to each stage 1 gate, 30 kohm to each output gate
     -

A mirror unit carries IBIAS/9. Each bias line is a replica of the device it biases, at the same finger width and length, held at the VREF drain voltage by a cascode, with a follower that drives the line and the precharge driver's input. Every current leg is cut in power-down and the gates are held at the rails.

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
   * - PS
     - 27 to 100 ns
     - connects both stage 1 gates to their precharge drivers
   * - PX
     - until 100 ns
     - clamps both stage 1 outputs and the tap to a 600 ohm divider at VDD/2
   * - RS
     - from 100 ns
     - connects the 3 kohm bias resistors of the stage 1 gates
   * - PK
     - until 121 ns
     - ties both stage 1 outputs to the tap, so that the stage 1 loop settles their centre while the differential part stays clamped
   * - PB
     - 27 to 126 ns
     - connects both output gates to their precharge drivers
   * - PU
     - until 132 ns
     - biases the precharge drivers from resistor-fed diodes
   * - RB
     - from 126 ns
     - connects the 30 kohm bias resistors of the output gates

Each precharge driver is a unity-gain OTA that follows its bias line directly. Its mirror load is sized to the current density of the device it precharges. The stage 1 gates are released first, onto 3 kohm, so that they settle in about 35 ns and the stage 1 outputs can move towards their own operating point while the output gates are still held. The 3 kohm resistors load the input side only, behind the 10 pF couplings from a 50 ohm termination, and cost about 0.1 dB of gain. The output gates keep 30 kohm, because their resistors load the stage 1 outputs. The stage 1 outputs still move when the output drivers let go, most at ff_cold, where the stage 1 release comes only 20 ns before the output release (section Enable time over mismatch below).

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
     - 1.370 to 1.721
   * - bias lines and the IBIAS reference mirrors
     - 0.086
     - 0.097
     - 0.109
     - 0.098 to 0.118
   * - common-mode amplifiers
     - 0.034
     - 0.039
     - 0.044
     - 0.041 to 0.048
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
     - 0.00004
     - 0.000002
     - 0.000002
     - 0.000002
   * - total at the VSS pin
     - 1.334
     - 1.508
     - 1.701
     - 1.535 to 1.909

Everything but the signal path draws 0.175 mA at ff_cold, within the plan's 0.2 mA; the bias lines draw 20 uA less than before the change of the enable scheme, which removed each line's second follower. The worst of 30 samples at ff_cold is 1.909 mA, which meets the 2 mA limit and misses the 1.9 mA target by 9 uA (1.955 mA before the change). Its spread (sigma 0.089 mA) comes from the signal path, because the stage currents follow the replica mirrors, and each replica is a few fingers against the main device's 60 to 80. A first version with 17 units on the output lines reached 2.019 mA at ff_cold, over the limit, so both output lines were cut to 16 units, which costs about 0.3 dB of gain. The locked row holds 30 samples at tt, 1.66 mA at worst in ``signoff run signoff/predriver.toml`` on 2026-12-23 (started 08:31 UTC), and the project's row ``iq_corners`` holds the limit at every corner without mismatch (1.70 mA at ff_cold in the same run). The figures of this section come from the commands above, run on 2026-12-23 after the change.

Gain
----

The figures without mismatch and the 30 samples at tt come from ``signoff run signoff/predriver.toml`` on 2026-12-23, started 08:31 UTC (rows ``gain_corners`` and ``gain_db``), and the 30 samples at ss_hot from ``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``. The gain falls to its least at ss_hot; ff_cold was run with mismatch by the same command.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - tt
     - ff_cold
   * - gain, no mismatch
     - 7.54 dB
     - 12.03 dB
     - 15.61 dB
   * - gain, 30 samples
     - 6.79 to 8.17 dB (sigma 0.32 dB)
     - 11.13 to 12.82 dB
     - 14.59 to 16.54 dB

The worst of 30 samples at ss_hot, 6.79 dB (``signoff sim signoff/predriver.toml ac --schematic --corner ss_hot --samples 30``), meets the 6 dB limit and misses the 8 dB target of the plan by 1.2 dB. It was 7.07 dB before the change of the enable scheme; the 3 kohm stage 1 gate resistors take 0.05 dB without mismatch and the rest comes with the mismatch samples, which the kit draws anew for the changed instances. The correction device at the stage 1 outputs costs about 0.7 dB of it by estimate, because its drain resistance (near 54 kohm at 60 uA and L = 0.40 um) loads the stage 1 output, whose load is 4.8 kohm at 100 MHz. The cut of the output lines to 16 units costs 0.3 dB (7.90 dB at ss_hot with 17 units, from the same command without samples).

Stage 1 offset against its swing
--------------------------------

The parts bench prints the differential DC offset between the two stage 1 outputs, and the stage 1 swing that an output of +3 dBm (0.632 V differential peak) needs, from the ratio of the stage 1 and output amplitudes at 100 MHz. The figures below come from ``signoff sim signoff/predriver.toml parts --schematic --corner ss_hot,ff_cold --samples 30``, run on 2026-12-23 after the change of the enable scheme.

.. list-table::
   :header-rows: 1

   * - Corner, 30 samples
     - stage 1 offset, worst
     - stage 1 swing at +3 dBm out
     - a third of the swing
   * - ss_hot
     - 111 mV (sigma 36 mV)
     - 2.22 V differential
     - 0.74 V
   * - ff_cold
     - 243 mV (sigma 87 mV)
     - 1.21 V differential
     - 0.40 V

The offset stays under a third of the swing at both corners. The ratio is a small-signal figure; the p1db bench does not record the stage 1 swing yet, so the swing at P1dB itself is not shown.

Enable time
-----------

The enable bench steps EN and IBIAS together at 100 ns, from the DC point with EN low, and compares the output amplitude of a 100 MHz tone of 10 mV a side from the 100 ohm source (-33 dBm available) period by period with a run held enabled (``pegab.rf.measure enable``). ``signoff run signoff/predriver.toml`` on 2026-12-23 (08:31 UTC) gives 146.8 ns at tt, 174.6 ns at ss_hot and 104.8 ns at ff_cold, each under the 200 ns limit. That run used the bench as it then was, with a second copy of the block held enabled in the same deck. The bench now runs one copy twice, held and then stepped, so that a mismatch sample is compared with itself, and the locked row runs 10 samples at tt. On the first schematic, ``signoff sim signoff/predriver.toml enable --schematic --corner tt --samples 10`` (2026-12-23) gives 134 to 194 ns for 7 of the 10 samples, 445 ns for sample 4, and no figure for samples 3 and 10, whose last period ends 0.11 and 0.16 dB from their held run at 1 us.

The enable time splits into the windows of the one-shot and the charge each window moves, estimated as charge over current at ss_hot with IBIAS at 9 uA. The node times come from ``python blocks/predriver/study.py --corner ss_hot``, which runs the enable bench without the tone and prints, for each node, when it stays within 5 mV and 1 mV of the held run, and where each window ends. The figures below were made with the two-copy bench, against the copy held enabled.

.. list-table::
   :header-rows: 1

   * - Term
     - Charge over current
     - Simulated, within 5 mV
   * - VNB, the NMOS mirror reference (about 0.23 pF to 0.78 V from 9 uA)
     - 20 ns
     - 29 ns
   * - VPB, the PMOS mirror reference (about 0.27 pF to 0.86 V from 9 uA)
     - 26 ns
     - 176 ns, because the release of the drivers at the end of PB kicks it
   * - bias lines (replica drain D and the followers)
     - about 12 ns after the references
     - 174 to 188 ns, because the lines follow VREF, which settles with the 400 kohm divider, and take the drivers' release
   * - stage 1 outputs, precharged to VDD/2 from VDD (about 44 pF over 1.5 V from the 600 ohm divider, about 2.5 mA)
     - 26 ns, inside the PX window, which ends at 129 ns
     - within 5 mV from 389 ns; XP and XN are 2.4 mV from the copy held enabled at 500 ns
   * - the stage 1 common-mode loop after PX (X node time constant over the loop gain)
     - about 34 ns, inside the PK window, which ends at 155 ns
     - the same row; the loop's DC gain is 8 to 9 dB, so it removes about 70 % of a common-mode error (case R3.3 of the design review)
   * - the output gates, slewed by their precharge drivers into about 22 pF (both sides' gates and 10 pF couplings), 0.72 V for G2N and 0.66 V for G2P; the drivers' tails mirror the pulse bias, about 0.14 mA in each 15 kohm-fed diode, by 6 (NMOS gates) and 3 (PMOS gates)
     - 19 ns (NMOS) and 35 ns (PMOS)
     - not within 5 mV at 500 ns: G2N and G2P are 6.9 and 9.5 mV from the copy held enabled
   * - the last window (PB), then the output settling
     - PB ends at 163 ns
     - 174.6 ns, the enable time

The output gates do not reach their lines within the precharge window, and the output common-mode loop, whose correction gate VC2 is 49 mV from the copy held enabled at 500 ns in the same run (559 mV before the change of the enable scheme), is still settling. The enable time passes without mismatch because the output amplitude is within 0.5 dB of the held copy while these nodes are still away from it. The charge-over-current estimate of the output gates counts the slew of the drivers' tails only. A run of the design before the change, with the signals of one sample written out (seed 6 at ss_hot, below), showed the gates settling after the slew with a time constant near 40 ns while the stage 1 outputs, which the couplings tie to the gates, still moved under the clamp; the estimate counts neither.

Enable time over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The kit draws the mismatch of every device instance apart, so a second copy held enabled in the same deck has its own gain, which differs from the stepped copy's by about 0.3 dB at one sigma, the size of the 0.5 dB band. The mismatch runs of this section therefore compared each sample with its own amplitude over the last ten periods of a 1.5 us run, with the version of ``blocks/predriver/study.py`` of commit eb5933c (``--corner CORNER --samples 30 --jobs 3``). That mode of the script is gone, because the enable bench itself now compares each sample with its own held run (section Enable time). A sample whose amplitude still drifts by more than 0.05 dB over those periods has no figure and counts as not settled. A slower drift passes, and the third review showed a sample whose figure read 6 to 7 ns shorter this way than against a copy held high with the same seed (case R3.7 of the design review).

.. list-table::
   :header-rows: 1

   * - Corner, 30 samples
     - within 200 ns
     - over 200 ns
     - not settled at 1.5 us
     - median of those with a figure
     - worst with a figure
   * - ss_hot, before the change
     - 7
     - 16
     - 7
     - 333 ns
     - 1010 ns
   * - ff_cold, before the change
     - 8
     - 9
     - 13
     - 203 ns
     - 802 ns
   * - ss_hot
     - 24
     - 6
     - 0
     - 174 ns
     - 823 ns
   * - ff_cold
     - 9
     - 21
     - 0
     - 344 ns
     - 645 ns

The rows marked before the change are the design as it stood before the change of the enable scheme described in section Enable, from the same command; the other rows are the block as it is now, whose seeds 1 to 30 were run in four parts side by side with the script's own deck and measurement. The change brings ss_hot from 23 to 6 of 30 samples over the limit or unsettled, and ff_cold from 22 to 21 of 30. The block still misses the budget over mismatch, most at ff_cold. The miss stays listed as ``pegab:miss:enable-mismatch``, and the study's finding in the design review names it.

Nine changes were tried on copies of the block, each over the first 6 mismatch samples with the same study script. The kit draws each instance's mismatch apart, so a seed is a different sample once devices are added or removed, and 6 samples separate two changes only roughly.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_hot, 6 samples: worst, median, over 200 ns
     - ff_cold, 6 samples
     - What else it changed
   * - (1) line followers and their current sources four times larger in area, so that the copy that feeds each driver matches the line better
     - 768, 551 ns, 5 of 6
     - not run
     - the lines start more slowly: 548 ns without mismatch at ss_hot on the study's deck
   * - (2) stage 1 gate bias resistors of 3 kohm instead of 30 kohm, released by a window of their own at the end of PX, before the output gates; stronger X precharge switches; the output gates' drivers doubled
     - no figure for the one sample run (seed 6): the output common mode fell to VSS and had not settled at 1.5 us
     - not run
     - 174.5 ns without mismatch at ss_hot
   * - (3) the second attempt, with each driver following its line directly, the copy followers removed
     - 669, 325 ns, 4 of 6
     - 639, 163 ns, 2 of 6
     - 175.8 ns without mismatch at ss_hot
   * - (4) the third attempt, with all four drivers doubled and the X precharge switches at 16 PMOS and 10 NMOS fingers
     - 239, 174 ns, 1 of 6
     - 600, 267 ns, 3 of 6
     - without mismatch 174.6, 146.8 and 104.8 ns; quiescent current 1.909 mA at worst of 30 at ff_cold; gain 6.79 dB at worst of 30 at ss_hot; power-down 0.448 uA at ff, 3.6 V, 125 C; phase margins 131 to 136 and 81 to 101 degrees
   * - (5) the stage 1 PMOS biased from its own drain through 200 kohm, so that it is a diode at DC and the stage 1 offset falls to a few mV; the P1 line, the stage 1 loop and the tap clamp removed, X precharged near 0.77 VDD
     - 718, 610 ns, 5 of 6
     - 447, 360 ns, 4 of 6
     - gain 8.74 dB at ss_hot, 8.24 dB at worst of 30; quiescent current 1.908 mA at ff_cold and 2.32 mA at worst of 30, because the N1 replica's drain sits about 1 V under X; X still moves 20 to 46 mV after 200 ns, as the loop through 200 kohm and the gate's 11 pF is slow
   * - (6) the stage 1 PMOS biased from a divider between its drain and VDD (229 and 171 kohm), so that X sits near VDD/2, with a driver that follows a copy of the divider while PB is high
     - not run: without mismatch at ss_hot the gate's precharge ends 13 mV off and X falls 180 mV after the release before the slow loop brings it back
     - not run
     - with a 100 kohm divider and no driver the gate cannot leave VDD within the window, and at ss_hot X collapses when the output drivers let go
   * - (7) the fourth attempt with the X clamp ending with HOLD
     - not run
     - 865, 568 ns, 5 of 6
     -
   * - (8) the fourth attempt with the tap clamp ending with the X clamp
     - not run
     - 607, 260 ns, 3 of 6
     -
   * - (9) the fourth attempt with the two middle delays made of mirror current into a capacitor, so that the windows keep their ss_hot length at every corner, and twice the output loop's range (CMFB tail 28 units, PMOS output line 14 units)
     - 443, 180 ns, 2 of 6
     - 534, 472 ns, 6 of 6
     - the wider loop alone gives ff_cold 4 of 6 over, worst 333 ns, and costs 0.27 dB of gain at ss_hot (6.52 dB at worst of 30)

The fourth attempt is the change that was adopted, after the fourth review (cases R4.1 to R4.3 of the design review). Its items D and E, the mirror-current delays and the wider output loop, were left out, because their 6-sample runs did not help and E costs gain.

What remains at ff_cold shows in its run without mismatch (``python blocks/predriver/study.py --corner ff_cold``). The stage 1 gates are released onto 3 kohm only 20 ns before the output gates and settle with a time constant near 45 ns, so when the output drivers let go the stage 1 outputs are still 33 mV above their end and moving at about 2 mV/ns. No longer loaded by 20 pF of held couplings, they jump by another 33 mV within a nanosecond and drag both output gates with them. As they settle back over about 150 ns, they leave both output gates below their lines (19.5 and 11.5 mV at 200 ns after EN), which the gates lose only through their 30 kohm resistors. With both gates low the NMOS output devices carry less and the PMOS devices more, so the output common mode rises, and the output loop, which can only add pull-up current, cannot hold it: its correction gate is still 191 mV from the copy held enabled at 500 ns. A mend needs either the stage 1 outputs settled before the output release at every corner, which takes windows that do not shrink at ff_cold, or an output common-mode correction with range in both directions. Attempts 8 and 9 tried each in a first form only.

The run of the design before the change, below, shows the same causes in another form.

One failing sample at ss_hot was run again with its inner signals written out (seed 6, a copy of the deck that ``study.py`` writes, with the gate errors against their lines, both loops' correction gates and the output common mode added). It shows three causes that add up:

- The output gates' precharge has not finished when the drivers let go: their error from the line is 94 mV at 100 ns after EN and 20 mV at 140 ns, and the window ends at 163 ns.
- When the stage 1 clamp opens at 155 ns, the stage 1 differential offset of that sample (27 mV at the end, 54 mV in its first periods) reaches the output gates through the 10 pF couplings once the drivers let go. The gates then recover only through their 30 kohm bias resistors and the slow drift of the stage 1 offset itself, which follows the stage 1 gates back to their lines with a time constant of several hundred ns.
- The output common-mode loop can only add pull-up current (0 to about 140 uA a side), so a gate error near 10 mV takes it out of its range. In seed 6 the output common mode sits near 2.9 V, with the correction device off, until about 1 us after EN.

Crossings
---------

The specification's corners put the process and the temperature at opposite ends. The crossings run the process at the other end of the temperature or the supply, or with the passives of the other corner, each with the IBIAS of the nearer corner. ``signoff/predriver_crossings.toml`` defines them, and ``make crossings`` runs the dc, ac, enable and p1db benches there. After the change of the enable scheme, ``signoff sim signoff/predriver_crossings.toml dc ac enable --schematic --corner ss_cold,ff_hot_3v0,ff_hot_3v6,ss_bcs,ff_wcs -j 3`` ran the dc, ac and enable benches on 2026-12-23. The p1db bench was not run again after the change: its column holds the run of the design before it (the same command with ``p1db -j 3``, 2026-12-23). The change touches the stage 1 gate resistors and the precharge, which leave the 100 MHz signal path within 0.1 dB of gain, but no run shows its P1dB there. The quiescent current and the gain come with 30 mismatch samples at each crossing, as their rows ask; the power-down row runs each crossing at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Quiescent, nominal and worst of 30
     - Power-down, worst
     - Gain, nominal and worst of 30
     - Enable time
     - P1dB, before the change
   * - ss_cold: ss, 3.0 V, -40 C, wcs, 9 uA
     - 1.316 mA, 1.480 mA
     - 0.044 uA (125 C)
     - 13.48 dB, 12.39 dB
     - 194.0 ns
     - not measured: the bias at the -4 dBm level still moves the output by 0.055 dB over its last ten periods, past the 0.05 dB check; read with a 0.2 dB check, +15.4 dBm
   * - ff_hot_3v0: ff, 3.0 V, 125 C, bcs, 11 uA
     - 1.653 mA, 1.777 mA
     - 0.386 uA (125 C)
     - 8.95 dB, 8.20 dB
     - 114.9 ns
     - +15.53 dBm, PAE 47.5 %
   * - ff_hot_3v6: ff, 3.6 V, 125 C, bcs, 11 uA
     - 1.688 mA, 1.815 mA
     - 0.448 uA (125 C)
     - 9.41 dB, 8.67 dB
     - 115.0 ns
     - +17.65 dBm, PAE 49.9 %
   * - ss_bcs: ss, 3.0 V, 125 C, bcs, 9 uA
     - 1.335 mA, 1.436 mA
     - 0.044 uA (125 C)
     - 6.43 dB, 5.68 dB
     - 131.9 ns
     - +14.48 dBm, PAE 36.9 %
   * - ff_wcs: ff, 3.6 V, -40 C, wcs, 11 uA
     - 1.701 mA, 1.909 mA
     - 0.448 uA (125 C)
     - 16.75 dB, 15.73 dB
     - 154.2 ns
     - +18.35 dBm, PAE 62.6 %

What the crossings show:

- Without mismatch the enable time meets the limit at all five crossings with the bench's tone, the worst 194.0 ns at ss and -40 C. Before the change it missed at four of them (329 and 361 ns at ff and 125 C, not settled within 1 us at ss and -40 C and with bcs passives at ss and 125 C). Mismatch was not run at the crossings. At ss and -40 C the enable time misses the limit with a tone 3 dB larger at 3.6 V, or 6 dB larger at 3.0 V, because the output common mode falls as the output gates are released and its loop brings it back slowly.
- The gain with ss process, 125 C and bcs passives misses the limit: 6.43 dB without mismatch and 5.68 dB at worst of 30 samples, 2 of the 30 under 6 dB (5.95 dB at worst before the change). The gain at ss_hot with wcs passives is 7.54 dB, so the passives alone move it by 1.1 dB; which of the rppd loads and the cmim couplings moves it most was not separated by a run.
- The output P1dB cleared its limit by more than 11 dB wherever it was measured before the change, and the PAE its stretch row; at ss and -40 C the measurement refused the sweep, because one level's bias had not settled within its 500 ns hold.
- The quiescent current stays under the limit at every crossing (1.909 mA at worst of 30, ff with wcs passives), and so does the power-down current (0.448 uA at ff, 3.6 V and 125 C).

The gain miss at ss with bcs passives, the enable time at ss and -40 C with a larger tone, the P1dB at ss and -40 C, and the p1db runs after the change are listed in ``signoff/pending`` as ``pegab:crossings``, and the crossings stay in ``signoff/predriver_crossings.toml`` so that each change of the circuit can be run there again with ``make crossings``.

Large signals
-------------

The p1db bench (``benches/predriver_p1db.sch``) drives the block from a 100 ohm differential source through the 100 pF DC blocks into the specification's load, 100 ohm with 1 pF a side, with the block's own common-mode loop and no centre tap. It steps the available source power in one transient: -40, -36 and -32 dBm for the small-signal gain, then coarser steps up to +20 dBm, each held until the output amplitude moves by less than 0.05 dB over its last ten periods (300 ns below -12 dBm and 500 ns from there up, where the bias moves with the drive). A second run from the DC point adds three levels 0.5 dB apart above the last level of the first run that is not compressed, and ``pegab.rf.measure p1db`` interpolates the 1 dB point between the two levels that bracket it. The bench also writes the ac analysis as a record of whole periods, which is the reference that the sweep's three lowest levels must meet within 0.1 dB. Pdc counts the VDD pin and IBIAS, whose current is taken as drawn from VDD. The bench prints the output common mode at every level.

.. list-table::
   :header-rows: 1

   * - Figure, ``signoff run signoff/predriver.toml`` on 2026-12-23, started 08:31 UTC
     - ss_hot
     - tt
     - ff_cold
   * - small-signal gain of the sweep (ac bench)
     - 7.55 dB (7.54 dB)
     - 12.04 dB (12.03 dB)
     - 15.61 dB (15.61 dB)
   * - largest gain, and the output power there
     - 14.48 dB at +12.3 dBm
     - 18.50 dB at +14.3 dBm
     - 21.34 dB at +17.1 dBm
   * - output P1dB (limit at least +3 dBm)
     - +14.55 dBm
     - +16.78 dBm
     - +18.35 dBm
   * - input P1dB
     - +8.00 dBm
     - +5.74 dBm
     - +3.74 dBm
   * - Pdc at P1dB
     - 54.8 mW
     - 78.6 mW
     - 106.7 mW
   * - drain efficiency at P1dB
     - 52.0 %
     - 60.6 %
     - 64.1 %
   * - PAE at P1dB (stretch, at least 20 %)
     - 40.5 %
     - 55.8 %
     - 61.9 %
   * - output common mode at the smallest level, and its lowest, with the output power there
     - 1.55 V; 0.92 V at +0.9 dBm
     - 1.71 V; 0.67 V at +0.1 dBm
     - 1.88 V; 0.56 V at +0.8 dBm

The stage expands by 5.7 to 6.9 dB before it compresses, more than the 3 to 5 dB the plan expected, because the output devices sit at 0.36 mA against a crest of about 6.3 mA. Measured from the small-signal gain, the 1 dB point then lies in saturation, where the output swings close to the rails, so the output P1dB clears the +3 dBm limit by 11.5 dB at ss_hot and the PAE clears the 20 % stretch row at every corner.

The output common-mode loop leaves its range under drive (finding 19 of the design review). As the drive rises, the average current of the NMOS output devices grows faster than that of the PMOS devices, and the loop, whose correction device can only add pull-up current (0 to about 140 uA a side), runs out: the output common mode falls by 0.6 to 1.3 V between -10 and +10 dBm of output, and comes back near saturation, where the PMOS devices take over. This leaves less swing on the low side. It does not set the two-tone products: raising the lowest output common mode by 0.3 V (the first change below) left IM3 where it was. Two changes were tried on copies of the block at tt and not kept:

- PMOS output devices 20 % wider (96 fingers and a 6-finger replica, the same quiescent current), so that both devices have the same slope: the lowest output common mode rose from 0.69 to 0.98 V (both from the first version of the p1db bench, one sweep of 1 dB steps held 300 ns each), still out of range, and near saturation it rose above the held value, 1.91 V against 1.71 V, where the loop cannot pull it down. The gain fell to 11.80 dB and IM3 did not move (-19.60 dBc).
- A slow trim of the output PMOS line from the common-mode amplifier's other branch (a 4-finger PMOS copy of that branch fed into the line's replica node), which widens the range without quiescent current: the enable bench no longer settled within 1 us at tt, ss_hot or ff_cold (0.17 to 0.20 dB from the held copy at the end of the window), and the p1db bench's fifth level still drifted by 0.062 dB, so the trim's slow pole shows in every transient.

The loop's range under drive stays open (``pegab:output_cm_drive``). The cmdrive bench measures the output loop at the largest level of the p1db bench, +20 dBm. Its figures below come from ``signoff sim signoff/predriver.toml cmdrive --schematic --corner tt,ss_hot,ff_cold -j 3`` on 2026-12-23, run on the design before the change of the enable scheme, which the change leaves alone at the operating point with EN high apart from the 3 kohm stage 1 gate resistors. At that level the output has come back to 1.53, 1.70 and 1.86 V at ss_hot, tt and ff_cold. It runs Tian's method as two transients about that operating point, with test tones on a 1 MHz grid (``doc/measurement.rst``). There the loop gain never reaches unity between 1 and 79 MHz. Its peak is -25.0 dB at ss_hot and -27.0 dB at ff_cold, both at 1 MHz, and -44.7 dB at tt, where the phases of the tones scatter. Gains this far below unity are not resolved: with three times the tone amplitude at ss_hot the peak reads -31.1 dB, so only the bound holds, a loop gain at least 25 dB below unity at every tone and corner. With the output swinging between the rails, a change at V2D moves the output common mode at tt about 20 times less than with no drive, and the loop gain as a whole falls by more than 50 dB, so the loop has no phase margin to give at this level and the row ``cmfb_drive_pm`` stays unmet (``pegab:cmfb_pm_drive``). Run with no drive, the same bench gives 131.24 degrees at 6.335 MHz at tt, against 131.26 degrees at 6.338 MHz from the ac bench.

Two tones
~~~~~~~~~

The twotone bench drives 95 and 105 MHz at equal levels and repeats the run, four times, correcting the drive along the slope of the last two runs, until each tone is within 0.5 dB of 0 dBm at the output; ``pegab.rf.measure twotone`` then reads the IM3 products on both sides and keeps the worse.

``signoff run signoff/predriver.toml`` on 2026-12-23 (started 08:31 UTC) gives -18.90 dBc at ss_hot, -19.73 dBc at tt and -21.55 dBc at ff_cold, against the stretch row's -35 dBc; at tt the tones came to +0.23 and -0.23 dBm.

The products come from the expansion. With two tones of 0 dBm each, the envelope peaks at +6 dBm, and at 0 dBm of single-tone output the gain has already risen by 2.3 dB at tt (p1db bench, level -8 dBm). For a cubic stage, the ratio of an IM3 product to its tone is close to the relative change of the voltage gain at the tone's amplitude; -35 dBc allows about 1.8 %, or 0.15 dB, where this stage moves by 30 %. Flattening the gain that far needs the output devices biased near class A, several mA each against 0.36 mA now, which the 2 mA quiescent limit rules out. Three attempts were made on copies of the block at tt, each measured with the same bench:

.. list-table::
   :header-rows: 1

   * - Attempt
     - IM3 at tt
     - What it costs
   * - PMOS output devices 20 % wider, the same quiescent current, so that both output devices have the same slope
     - -19.60 dBc
     - gain 11.80 dB against 12.10 dB; the output common mode still leaves the loop's range
   * - a slow trim of the output PMOS line from the common-mode amplifier (section Large signals)
     - -21.70 dBc
     - the enable bench no longer settles within 1 us at tt, ss_hot or ff_cold
   * - both output lines at 24 units instead of 16, 50 % more quiescent current in the output devices
     - -21.65 dBc
     - 1.886 mA at tt, so about 2.1 mA at ff_cold, over the 2 mA limit

None is kept, because each misses a binding row or gains only 2 dB of the 15 dB needed. The row stays printed as unmet, with -21.70 dBc as the best figure of the attempts and -19.73 dBc as the design's at tt (``pegab:im3_stretch``).

Run times and the CI budget
---------------------------

``signoff run signoff/predriver.toml`` on 2026-12-23, started 04:27 UTC, took 28.9 minutes on 8 cores that it shared with five crossing runs of the p1db bench: 25.5 minutes for the specification table and 3.4 minutes for the two planted faults. The times of each bench's runs, read from the run folders of that run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each, schematic
   * - dc
     - 3 corners, 3 temperatures each, and 30 samples at tt
     - under 0.3 min
   * - ac
     - 3 corners and 30 samples at tt
     - under 0.2 min
   * - cmloop
     - 3 corners
     - 0.6 to 2.2 min
   * - enable
     - 3 corners
     - 4.8 to 5.3 min (2.6 min alone)
   * - p1db
     - 3 corners
     - 23.7 to 24.7 min
   * - twotone
     - 3 corners
     - 10.3 to 11.7 min

The run started 08:31 UTC, on the changed enable scheme, took 50.5 minutes on 8 cores shared with about a dozen other simulations of the study: 43.3 minutes for the specification table and 7.3 for the faults. These times say little about CI, which has the cores to itself. The cmdrive bench came later and was timed on its own, three corners side by side on 8 cores shared with other runs: 14.4 to 15.5 minutes a corner, 13.0 minutes at tt alone. It stays under the p1db bench's time.

The p1db bench sets the time of the whole run, since the corners run side by side. The clean-clone CI run before the large-signal benches took 12 minutes; the one with them took 32.5 minutes on 8 cores that it had to itself, 22.8 of them for the pre-driver's specification table and 3.4 for its faults.

The extracted runs are not made yet, as the layout is not drawn. An extracted netlist carries every wire's resistance and capacitance; taking it to run two to four times slower than the schematic, an assumption that no run has checked for this block, the p1db bench would take 50 to 100 minutes a corner, over the budget. The plan for them, by count: the extracted p1db bench keeps the three small-signal levels and steps of 4 dB up to the schematic's compression level less 4 dB, with the second run's three fine levels, about 12 levels against 22; the extracted twotone bench starts from the drive that the schematic run found and makes two runs instead of four; the enable bench runs as it is. That puts the extracted runs near 40 minutes a corner for p1db, side by side, and leaves the 60-minute limit for CI only if the schematic rows are not run again beside them. This is an estimate from the assumed ratio, not a run; the first extracted run is to time each bench again.
