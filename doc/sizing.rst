Output-stage operating point
============================

The pre-driver's class-AB output stage is a fixed pair of hv devices. The NMOS and the PMOS output devices each copy the current of a replica in their bias line, built from fingers of the device's own width and length and fed by a whole number of IBIAS units. A correction PMOS at the same output is driven by the common-mode loop and makes up the difference between the PMOS main current and the NMOS current.

``make sizes`` runs ``$PYTHON_EXE blocks/predriver/size.py``, which reads the chosen point from ``blocks/predriver/targets.toml`` and writes what it gives to ``blocks/predriver/sizes.toml``. Do not edit the output file. Change the targets and run the script again, because a unit test fails until the committed file equals what the script writes. The script needs ``PDK_ROOT`` and ngspice.

Inputs
------

.. list-table::
   :header-rows: 1

   * - Section
     - Keys
     - Meaning
   * - ``[kit]``
     - ``corner``, ``temp_c``, ``vdd_v``
     - Model corner of ``cornerMOShv.lib``, temperature and supply of the sweep
   * - ``[curve]``
     - ``fit_low``, ``fit_high``
     - Range of the straight-line fit, as fractions of the peak current
   * - ``[drive]``
     - ``peak_ma``
     - Peak drain current of each output device
   * - ``[bias]``
     - ``ibias_ua``, ``units_per_ibias``
     - IBIAS, and how many units it is shared into
   * - ``[nmos]``, ``[pmos]``
     - ``finger_width_um``, ``fingers``, ``length_um``, ``replica_fingers``, ``line_units``
     - The output device, its replica's finger count and the units that feed the bias line
   * - ``[correction]``
     - ``finger_width_um``, ``fingers``, ``length_um``
     - The correction PMOS

The script refuses a missing or garbled file, a missing or unknown key, and a number where a string belongs or the other way round. It also refuses a finger width or length outside the PCell's limits or off the grid, a finger count that is not a whole number from 1 to the PCell's maximum, and a replica with more fingers than its device or a finger count that does not divide the device's. The kit's limits come from ``pegab.limits``. Each device's quiescent current must stay below half the peak, and the PMOS main current must lie below the NMOS current, so that the correction PMOS has some current to carry.

How the figures are made
------------------------

The quiescent current of each output device is its mirror ratio, fingers over replica fingers, times the bias line's current, ``line_units`` times IBIAS over ``units_per_ibias``. The script sweeps Ids against Vgs for each whole output device in ngspice, with the drain at VDD/2 and the same width, length and finger count as the netlist. It reads ``curve_vgg_v`` off the swept curve where it carries the quiescent current, which is the bias that the replica sets in the circuit, and ``curve_gate_amplitude_v`` from there to where the curve reaches the peak.

It then fits a straight line to the curve over the fit range. The line crosses zero at the pinch-off voltage Vp and has the slope gm. The line model of "RF Power Amplifier and Linearization Techniques", section 5.3.1, which ``pegab.rf.classes`` implements, gives the bias Vgg = Vp + Iq/gm and the crest Vf = Vp + Ipk/gm (equation 5.43), the amplitude Vf - Vgg (equation 5.47) and the half conduction angle of equation 5.42. On the line the angle depends on the two currents alone, through cos(theta0) = -Iq/(Ipk - Iq).

The script writes each device's inputs back with its total width, mirror ratio, line current and quiescent current, then ``curve_vgg_v``, the fit (``pinch_off_v``, ``slope_ma_per_v`` and the fitted span and its worst error), the line's ``vgg_v``, ``gate_amplitude_v`` and ``conduction_angle_deg``, and ``curve_gate_amplitude_v``. The netlist reads ``finger_width_um``, ``fingers``, ``length_um`` and ``replica_fingers``. The ``[correction]`` section gives the correction PMOS's size and its nominal share, the NMOS quiescent current less the PMOS main one. The script does not sweep the correction PMOS.

Results
-------

``make sizes`` gives these figures at tt, 27 C and 3.3 V. PMOS voltages are source-gate magnitudes.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - NMOS
     - PMOS
   * - Device
     - 80 x 1.75 um, L = 0.45 um
     - 80 x 4.25 um, L = 0.40 um
   * - Replica, mirror ratio
     - 4 fingers, 20
     - 5 fingers, 16
   * - Bias line
     - 16 units, 17.78 uA
     - 16 units, 17.78 uA
   * - Quiescent current
     - 0.3556 mA
     - 0.2844 mA
   * - Bias on the curve
     - 0.6899 V
     - 0.7036 V
   * - Amplitude on the curve
     - 0.4355 V
     - 0.5464 V
   * - Pinch-off of the line
     - 0.7278 V
     - 0.7762 V
   * - Slope of the line
     - 14.77 mA/V
     - 12.20 mA/V
   * - Vgg of the line
     - 0.7518 V
     - 0.7995 V
   * - Amplitude of the line
     - 0.4024 V
     - 0.4931 V
   * - Conduction angle of the line
     - 186.86 degrees
     - 185.42 degrees

The correction PMOS, 20 x 4.25 um at L = 0.40 um, carries a nominal 0.0711 mA, also from ``make sizes``.

Where the line departs from the kit
-----------------------------------

The line is a least-squares fit of Ids against Vgs over most of the swing, but the chosen quiescent currents sit low in the curve's bend, where the real device conducts well before the line's pinch-off. The NMOS carries its 0.356 mA at 0.690 V on the curve, below the line's 0.728 V pinch-off. The line's Vgg and its crest current therefore differ from ngspice, and the sizing tests hold both against a second ngspice run of the whole devices. ``.venv/bin/python -m pytest -q -s tests/test_sizing.py`` prints the figures below and in the next paragraph.

The listed miss ``sizing-linear-vgg`` measures the drain current at the line's Vgg against the mirrored quiescent current. There ngspice gives 0.7386 mA for the NMOS (+107.7 %) and 0.7151 mA for the PMOS (+151.5 %), two to two and a half times what the line predicts. The listed miss ``sizing-crest`` measures the drain current at the line's Vgg plus its amplitude against the 6.3 mA peak. The PMOS carries 7.1267 mA there (+13.1 %), past the test's tolerance. The NMOS carries 6.9164 mA (+9.8 %), just inside it, so its crest test passes and only the PMOS crest is an expected failure. Both misses are strict expected failures of ``tests/test_sizing.py`` and rows of ``signoff/pending``.

In the circuit the replica sets the bias, so use the curve's figures. At ``curve_vgg_v`` ngspice carries 0.3557 mA (NMOS) and 0.2843 mA (PMOS), and at ``curve_vgg_v`` plus ``curve_gate_amplitude_v`` it carries 6.3003 mA and 6.2999 mA. Budget stage 1 for the curve's amplitudes, which are 0.03 V (NMOS) and 0.05 V (PMOS) larger than the line's. The line's conduction angle is a figure of the textbook model only.
