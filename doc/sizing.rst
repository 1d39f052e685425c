Output-stage sizing
===================

``make sizes`` (``$PYTHON_EXE blocks/predriver/size.py``) sizes the pre-driver's output devices from ``blocks/predriver/targets.toml`` and writes ``blocks/predriver/sizes.toml``. Do not edit the output file. Change the targets and run the script again, and a unit test fails until the committed file equals what the script writes.

The script sweeps Ids against Vgs in ngspice for one finger of sg13_hv_nmos and one of sg13_hv_pmos, with the drain at VDD/2, at the corner and temperature of the targets. It fits a straight line over 10 to 100 % of each device's peak current, and the pinch-off voltage is where the line crosses zero. It then applies the conduction-angle relations of "RF Power Amplifier and Linearization Techniques", section 5.3.1, which ``pegab.rf.classes`` implements.

- The target angle and the gate amplitude give the least width that reaches the peak current (equation 5.48).
- The quiescent current at that angle, over the 10 uA reference, gives a whole mirror ratio, and the device is built from that many equal replicas.
- The line then gives Vgg, the amplitude needed and the resulting conduction angle (equations 5.43, 5.47 and 5.42).

Each later sweep uses the finger width that the last sizing arrived at, until the two agree within 1 %.

Results
-------

The table comes from ``make sizes`` at tt, 27 C and 3.3 V, with a target of 190 degrees, 6.3 mA peak and 0.4 V of gate amplitude, run on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Device
     - Width
     - Fingers
     - Mirror ratio
     - Iq
     - Vgg (line)
     - Bias on the curve
     - Amplitude
     - Angle
   * - sg13_hv_nmos, L = 0.45 um
     - 134.13 um
     - 51 x 2.63 um
     - 51
     - 0.51 mA
     - 0.7635 V
     - 0.7200 V
     - 0.3995 V
     - 190.1 degrees
   * - sg13_hv_pmos, L = 0.45 um
     - 585.99 um
     - 102 x 5.745 um
     - 51
     - 0.51 mA
     - 0.7834 V
     - 0.7336 V
     - 0.3994 V
     - 190.1 degrees

The straight line lies below the real device curve at both ends of its range. At the line's Vgg the real device carries about 60 % more current than the line predicts (0.81 mA for the NMOS and 0.83 mA for the PMOS against 0.51 mA), and at the crest of the gate swing it carries 10 to 14 % more than the 6.3 mA peak, so the widths have margin at tt. In the circuit the mirror sets the bias, at the voltage in the column "bias on the curve", where ngspice gives 0.5102 mA. Use that column, not the line's Vgg. Both misses are strict expected failures of ``tests/test_sizing.py`` and rows of ``signoff/pending``.

Sized at ss, 125 C and 3.0 V instead (the same targets with that corner, through ``size.py --targets``), the same 0.4 V would need 227.2 um (NMOS) and 899.1 um (PMOS). The other way round, the tt widths need more gate swing at ss_hot, which stage 1 has to be budgeted for.
