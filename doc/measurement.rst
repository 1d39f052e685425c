RF measurement
==============

The pre-driver's RF figures come from transient runs. Each bench writes its waveforms into its run folder with ngspice's ``wrdata``, and ``pegab.rf.measure`` runs after the deck as the bench's post script. The script takes every figure from the power of the fundamental, found by a Fourier sum over a whole number of periods at the end of the record, after the bias has settled. It prints each figure as a ``name = number`` line and exits with status 1, printing the reason, whenever it cannot give a figure that holds. The definitions follow "RF Power Amplifier and Linearization Techniques", sections 5.2.1 (gain), 5.2.4 (drain efficiency and PAE), 5.2.5 (P1dB) and 5.2.6 (IM3).

Running a measurement
---------------------

A bench of a sign-off configuration names the script in its ``post`` key, for example ``post = "python3 -m pegab.rf.measure p1db"``. Signoff starts it in the project's root with ``SIGNOFF_DIR`` set to the run folder and ``SIGNOFF_VDD`` to the corner's supply. To measure a folder outside a sign-off run, give it with ``--dir``.

.. code-block:: console

   $ python3 -m pegab.rf.measure p1db --dir run

.. list-table::
   :header-rows: 1

   * - Kind
     - Bench
     - Figures
   * - ``ac``
     - ac
     - ``gain_db``, ``pin_dbm``, ``pout_dbm``
   * - ``p1db``
     - p1db
     - ``op1db_dbm``, ``ip1db_dbm``, ``gain_ss_db``, ``pdc_mw``, ``de_pct``, ``pae_pct``
   * - ``twotone``
     - twotone
     - ``im3_dbc``, ``im3_lower_dbc``, ``im3_upper_dbc``, ``tone_low_dbm``, ``tone_high_dbm``
   * - ``enable``
     - enable
     - ``t_enable_ns``
   * - ``efficiency``
     - any run at one drive level
     - ``pout_dbm``, ``pdc_mw``, ``idd_ma``, ``idd_h1_ma``, ``de_pct``, and ``pin_dbm`` and ``pae_pct`` when the record holds the input port
   * - ``cmdrive``
     - cmdrive
     - ``out_cm_v``, ``cmfb_drive_peak_db``, ``cmfb_drive_ugf_hz``, ``cmfb_drive_pm_deg``

The defaults match the pre-driver's specification, so a bench normally passes no option.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--dir``
     - run folder
     - ``$SIGNOFF_DIR``
   * - ``--frequency``
     - tone of ac, p1db, enable and efficiency
     - 100 MHz
   * - ``--f1``, ``--f2``
     - the two tones of twotone
     - 95 MHz and 105 MHz
   * - ``--periods``
     - whole periods in the Fourier window
     - 10 periods of the tone, 2 periods of 5 MHz for twotone, and 1 period of the tone grid for cmdrive
   * - ``--load``
     - differential load resistance
     - 100 ohm
   * - ``--vdd``
     - supply voltage, which sets the EN threshold
     - ``$SIGNOFF_VDD``
   * - ``--drift-db``
     - largest change of the output amplitude across the window
     - 0.05 dB
   * - ``--tone-dbm``, ``--tone-window-db``
     - output power per tone of twotone, and how far it may miss
     - 0 dBm, 0.5 dB
   * - ``--file``, ``--levels``, ``--ac``, ``--high``, ``--voltage``, ``--current``, ``--tones``
     - file names in the run folder
     - the names in the layout table below

Every numeric option must be a finite number. ``--periods`` takes a positive whole number and ``--tone-dbm`` any level, and the other options take positive values. The script refuses any other value before it reads a record, and it checks ``SIGNOFF_VDD`` in the same way.

Writing the records
-------------------

Every record is a ``wrdata`` file written after ``set wr_singlescale`` and ``set wr_vecnames``. Its first line names the vectors, the first of them ``time``, and each further line holds one time point. Set ``option numdgt=12`` as well. At the default eight digits, two close time points can print as equal, and the reader refuses a time column that does not increase. The script finds vectors by these names, so define them with ``let`` before ``wrdata``.

The reader takes each value only in the form that ``wrdata`` prints, with one digit before the point, at least one after it and a signed exponent of two or three digits, as in ``-1.234567890123e-02``. The last row must end in a newline. A record cut short while it was written, by a killed run or a full disk, is refused in this way, where a final ``1.000000000000e-0`` would otherwise read as 1.

.. list-table::
   :header-rows: 1

   * - Vector
     - Contents
   * - ``vin``
     - voltage across the input port, ``v(inp) - v(inn)``
   * - ``iin``
     - current into the input port at INP. The balanced source makes INN carry the opposite current.
   * - ``vout``
     - voltage across the differential load, ``v(outp) - v(outn)``
   * - ``vdd``
     - voltage at the VDD pin
   * - ``idd``
     - current into the VDD pin, which is ``-i(vdd)`` for a source ``VDD vdd 0``
   * - ``vbias``
     - voltage at the IBIAS pin
   * - ``ibias``
     - current into the IBIAS pin
   * - ``ven``
     - voltage at the EN pin
   * - ``vd``, ``id``
     - voltage at V2D, the correction device side of the opened output common-mode loop, and the current from the amplifier side into it, ``-i(vi2)``
   * - ``vinj``, ``iinj``
     - the injected voltage ``v(v2d) - v(v2a)`` of the voltage run, and the current injected into V2D in the current run
   * - ``vcm``
     - output common mode, ``(v(outp) + v(outn)) / 2``

Each kind reads its own files from the run folder.

.. list-table::
   :header-rows: 1

   * - Kind
     - Files
     - Vectors
   * - ``ac``
     - ``ac.dat``, one small-signal tone
     - ``vin``, ``iin``, ``vout``
   * - ``p1db``
     - ``levels.txt``, one record per level that it names, and ``ac.dat`` at the ac bench's small-signal level
     - ``vin``, ``iin``, ``vout``, ``vdd``, ``idd``, ``vbias``, ``ibias`` in every level's record, and the ac vectors in ``ac.dat``
   * - ``twotone``
     - ``twotone.dat``
     - ``vout``
   * - ``enable``
     - ``enable.dat`` with EN rising during the run, and ``enable_high.dat`` with EN held high
     - ``vout`` and ``ven`` in ``enable.dat``, ``vout`` in ``enable_high.dat``
   * - ``efficiency``
     - ``efficiency.dat``
     - ``vout``, ``vdd``, ``idd``, and ``vbias`` with ``ibias`` and ``vin`` with ``iin`` where the circuit has them
   * - ``cmdrive``
     - ``tones.txt``, ``loop_voltage.dat`` with the voltage injected, and ``loop_current.dat`` with the current injected
     - ``vout``, ``vd``, ``id`` in both, ``vcm`` and ``vinj`` in ``loop_voltage.dat``, ``iinj`` in ``loop_current.dat``

The level file of p1db has one line per level, giving the record's file name and the level's available input power in dBm, in rising order. Lines that start with ``#`` are ignored. The p1db deck runs the ac bench's small-signal tone as well and writes it as ``ac.dat``, because each bench runs in a folder of its own. A deck can write the sweep in one loop, as ``tests/cases/cubic_sweep.sp`` does.

.. code-block:: text

   .control
   set wr_singlescale
   set wr_vecnames
   option numdgt=12
   foreach level -30 -29 -28 -23 -18 -13 -8 -7.5 -7 -6.5 -6 -5.5 -5 -4.5 -4 -3.5 -3 -2.5 -2
     alterparam level_dbm = $level
     reset
     tran 10p 300n 0 50p
     let vin = v(inp) - v(inn)
     let iin = i(vsensein)
     let vout = v(outp) - v(outn)
     let idd = -i(vdd)
     let vbias = v(bias)
     let ibias = i(vsensebias)
     set name = "p1db_{$level}.dat"
     wrdata $name vin iin vout vdd idd vbias ibias
     echo "$name $level" >> levels.txt
   end
   .endc

Here the deck's source takes its available power from the parameter ``level_dbm``, the IBIAS pin is on net ``bias``, and ``vsensein`` and ``vsensebias`` are zero-volt sources in series with INP and IBIAS, placed so that their current flows into the pin. Name each record after its level, because a counter made with ``let`` after a run belongs to that run's plot and is gone after the next run. The echo appends to ``levels.txt``, which is why the folder must start empty. A stale file makes the levels repeat, and the script then fails.

How the figures are measured
----------------------------

Fourier sums
^^^^^^^^^^^^

The window is the last whole periods of the tone at the end of the record (10 periods, 100 ns, at 100 MHz), or of 5 MHz, the largest frequency that divides both tones, for the two-tone run. Each vector is interpolated linearly onto a uniform grid over the window, because ngspice's time step varies. The grid has at least 64 points per cycle and twice as many points as the record has in the window. The complex amplitude at frequency f is X = (2/N) sum x(t) exp(-j 2 pi f t) over the N grid points, so that x(t) = Re(X exp(j 2 pi f t)).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - power into a resistor R
     - abs(V)^2 / (2 R), from the fundamental of the voltage across it
   * - power delivered into a port
     - 0.5 Re(V I*), with I the current into the port
   * - DC power of a pin
     - mean of v(t) i(t) over the window, which is VDD times the mean current for a fixed VDD
   * - Pdc
     - the DC power of VDD plus the DC power of IBIAS, each of which must not be negative

Linear interpolation reads a tone's power low by about (2 pi h / T)^2 / 6, where h is the time step and T the period. The script fails when a time step that reaches into the window is longer than T/100 at any frequency it analyses, which holds the error under 0.003 dB. At an eighth of a period it would be 0.44 dB. Set the deck's maximum step to a hundredth of the period of the highest frequency that the kind analyses, 100 ps for the 100 MHz tone and 86 ps for the two-tone run, whose upper IM3 product lies at 115 MHz. Steps before the window are not checked, so the start-up may run coarser. Before it uses a record, the script compares the output amplitude in the first and the last period of the window and fails when the two differ by more than 0.05 dB, because the bias has then not settled.

Gain
^^^^

The gain is 10 log(Pout/Pin), equation 5.1 of section 5.2.1. Pout is the fundamental's power into the 100 ohm load, from ``vout``. Pin is the power delivered into the input port, from ``vin`` and ``iin``, so a source mismatch does not count as gain.

Output P1dB, drain efficiency and PAE
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The p1db kind computes Pin, Pout and the gain of every level as the ac kind does. The small-signal gain is the mean gain of the three lowest levels, and it must agree within 0.1 dB with the gain of ``ac.dat``. The first level whose gain lies 1 dB or more below the small-signal gain, and the level before it, bracket the compression point (section 5.2.5). These two levels must be no more than 0.5 dB apart. The script interpolates linearly in dB between them, at the fraction where the gain falls exactly 1 dB short, and reports the output power there as ``op1db_dbm`` and the input power as ``ip1db_dbm``. Taking the first compressed level instead would read high by up to the step, which is why steps are 0.5 dB at most around compression.

Pdc at P1dB is interpolated linearly between the two levels at the same fraction. The drain efficiency is Pout/Pdc (equation 5.6) and the PAE is (Pout - Pin)/Pdc (equation 5.7), both of section 5.2.4 and both at P1dB. Only the PAE has a limit. The drain efficiency is printed for the record.

IM3
^^^

The twotone kind reads the output power of each tone and of the products at 2 f1 - f2 and 2 f2 - f1 (85 MHz and 115 MHz for tones at 95 MHz and 105 MHz). The lower IM3 is 10 log(P(2 f1 - f2) / P(f1)), equation 5.8, and the upper IM3 is 10 log(P(2 f2 - f1) / P(f2)), equation 5.9, both of section 5.2.6. ``im3_dbc`` is the worse, that is the higher, of the two, and the script prints which side it was. The specification measures IM3 at 0 dBm per tone at the output, so the script fails when either tone is more than 0.5 dB from that level.

Enable time
^^^^^^^^^^^

The enable kind compares two runs with the same small-signal tone at the input. In ``enable_high.dat``, EN is high throughout, and the fundamental's amplitude over its last 10 periods is the reference. In ``enable.dat``, EN starts low and rises. The script finds the time where ``ven`` first rises through VDD/2 and cuts the run into single periods from one period before that time to the end of the record. For each period it takes the fundamental's amplitude and its distance in dB from the reference. ``t_enable_ns`` runs from the EN crossing to the point where the distance falls to 0.5 dB for the last time. That point is interpolated linearly in dB between the centres of the last period outside 0.5 dB and the first one inside it. The run must begin at least one period before EN rises, and the result resolves settling faster than one period only to about a period.

The reference is the EN-high run and not the end of the enable run, because a tail slower than the window would otherwise read as settled. For the same reason, the script fails when the last period of the enable run is more than 0.1 dB from the reference.

Efficiency at one level
^^^^^^^^^^^^^^^^^^^^^^^

The efficiency kind reads one record at one drive level and gives Pout, Pdc, the mean and the fundamental of the VDD current, the drain efficiency and, when the record holds the input port, the PAE. It counts every supply pin that the record holds and prints which ones it counted.

Common-mode loop under drive
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The cmdrive kind gives the output common-mode loop's gain at the largest drive level of the p1db bench, where an ac analysis about the DC point does not see the operating point. The bench drives the opened copy of the block, ``predriver_cmloop``, and runs Tian's method as two transients: one with a multi-tone voltage in series at the break, between V2A and V2D, and one with the same tones as a current into V2D. The tones are odd whole MHz from 1 to 79 MHz, listed in ``tones.txt``. No sum or difference of two of them lands on a third, because such products are even, and no two add up to 100 MHz, so that no tone's image 100 MHz - f, which the drive mixes it to, lands on another. The script refuses a tone list that breaks the image rule.

The window is the last whole period of the tones' common grid, 1 us at 1 MHz, which also holds 100 periods of the drive. Each of ``vd`` and ``id`` is taken at every tone and divided by the phasor of the injection of its run, so that the four phasors are those of a unit injection, as in the ac bench. Tian's formula is then applied exactly as ``tian()`` writes it for the ac bench. The phase is continuous from the lowest tone up. ``cmfb_drive_ugf_hz`` is where the gain first falls through 0 dB with rising frequency, and ``cmfb_drive_pm_deg`` is 180 degrees plus the phase there. Both come from a cubic fit in log frequency through the two tones around the fall and one more on each side, because a straight line between tones 25 % apart misses the phase by a few tenths of a degree. The drift check runs at 100 MHz on ``vout`` in both records, between the first and the last period of the window. ``out_cm_v`` is the mean of ``vcm`` over the window of the voltage run.

Where the gain does not fall through unity between the lowest and the highest tone, the script prints ``out_cm_v`` and ``cmfb_drive_peak_db``, the largest gain over the tones, and then fails. That is the one case where a failing kind prints figures, so that the row's record shows how far the loop was from unity.

Failures
--------

Every kind exits with status 1 and prints ``error: measure KIND:`` and the reason on standard error when it cannot give a figure that holds. It prints no figure in that case, except for the peak gain of cmdrive.

.. list-table::
   :header-rows: 1

   * - Kind
     - Fails when
   * - every kind
     - a numeric option is not finite or out of its range
   * - every kind
     - a file is missing or empty, the last row does not end in a newline, the header lacks a vector the kind reads, a row is short or holds a value that is not a complete number as ``wrdata`` prints it, the time column does not increase, the record is shorter than the window, or the output amplitude drifts more than 0.05 dB across the window
   * - every kind
     - a time step that reaches into the window is longer than a hundredth of the period of a frequency analysed
   * - every kind
     - a power comes out negative or zero, which points to a current measured out of its pin instead of into it
   * - p1db, efficiency
     - the DC power into the VDD or the IBIAS pin is negative. The message names the pin, because a wrong-sign IBIAS current alone leaves Pdc positive but short by twice the bias power.
   * - p1db
     - the level file is missing, garbled, lists fewer than four levels or lists levels that do not rise, or the measured input power does not rise from level to level
   * - p1db
     - the first level is already 1 dB below the ac gain, the small-signal gain differs from the ac gain by more than 0.1 dB, or a level among the three lowest is 1 dB compressed
   * - p1db
     - no level is 1 dB compressed, or the two levels that bracket compression are more than 0.5 dB apart
   * - p1db, efficiency
     - the drain efficiency comes out above 100 %, which points to a current off by a unit or a missing pin
   * - twotone
     - a tone is more than 0.5 dB from 0 dBm at the output, or an IM3 product is not below its tone
   * - enable
     - no VDD is given, EN starts high or never reaches VDD/2, the run begins less than one period before EN rises, the output is already within 0.5 dB of the reference in the period before EN rises, or the last period is more than 0.1 dB from the reference
   * - cmdrive
     - the tone file is missing or garbled, lists fewer than two tones or a tone twice, or lists a tone that is not a whole number of hertz, lies on a harmonic of the drive or meets another tone's image about one; a tone is missing from an injection; the record holds less than the window of the tone grid; or the loop gain never falls through unity between the lowest and the highest tone

Tests
-----

``tests/test_rf_waves.py`` covers the reader and the Fourier sums, ``tests/test_rf_measure.py`` covers the figures, and ``tests/test_rf_loop.py`` covers the loop under drive with records from ``tests/cases/rf_loop.py``. The synthetic records are written into each test's own folder by ``tests/cases/rf_waves.py``, in the same ``wrdata`` format and with a varying time step. Each kind of figure is compared with a hand calculation at one point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Test
   * - power into a resistor
     - a 1 V sine into 50 ohm is 10 mW, 10 dBm
     - ``test_sine_into_a_resistor_by_hand``
   * - power into a port
     - 0.8 V and 5 mA, 60 degrees apart, give 1 mW
     - ``test_port_power_by_hand``
   * - fundamental beside DC
     - a 40 mV tone on 1.5 V reads within 0.01 dB wherever the record ends. A window one time step short would let the DC leak in and move it by up to 0.7 dB.
     - ``test_dc_stays_out_of_the_fundamental``
   * - gain
     - a voltage gain set to 7.1 dB of power gain between 100 ohm input and load
     - ``test_gain_by_hand``
   * - output P1dB
     - y = a1 x + a3 x^3 compresses by 1 dB at the input amplitude A where 20 log(1 + 3 a3 A^2 / (4 a1)) = -1. Set to +4.00 dBm, the sweep reads within 0.01 dB.
     - ``test_p1db_by_hand``
   * - drain efficiency and PAE
     - the cubic's Pout and Pin at P1dB over a fixed VDD current and IBIAS, within 0.1 percentage points
     - ``test_efficiencies_at_p1db_by_hand``
   * - IM3
     - the cubic gives 3/4 a3 A^3 at each product and a1 A + 9/4 a3 A^3 at each tone. The first-order 3/4 a3 A^2 / a1 is 0.26 dB lower at the test's level, because it leaves out the tones' own compression.
     - ``test_im3_of_a_cubic_by_hand``
   * - enable time
     - an envelope 1 - exp(-t / tau) is within 0.5 dB at tau ln(1 / (1 - 10^(-0.5/20))), which is 2.884 tau. With tau = 50 ns the script reads 144.3 ns against 144.2 ns.
     - ``test_enable_time_by_hand``
   * - output P1dB in ngspice
     - the same cubic as a B-source behind a balanced 100 ohm source, swept by the loop above, within 0.02 dB
     - ``test_sweep_written_by_ngspice``
   * - drain efficiency in ngspice
     - the ideal class-B stage below
     - ``test_class_b_efficiency_in_ngspice``
   * - loop gain under drive
     - a two-pole loop A / ((1 + jf/p1)(1 + jf/p2)) set to a crossing and a phase margin, behind an amplifier impedance and a device admittance at the break. The script reads the crossing within 0.1 % and the margin within 0.05 degrees.
     - ``test_two_pole_loop_by_hand``
   * - loop gain in ngspice
     - two transconductance stages in a ring, opened with the bench's injections. The transients agree with the ac bench's method on the same ring within 0.2 % and 0.2 degrees.
     - ``test_ideal_loop_in_ngspice_against_the_ac_method``
   * - reading ngspice's output
     - ``tests/cases/rf_wrdata.sp`` writes a 1 V sine on 0.5 V at the default eight digits and at twelve, with a step of exactly T/100. Both read as 1 V within 0.1 %.
     - ``test_reads_what_ngspice_writes``

Each limit of ``signoff/predriver.limits.toml`` is tested with a case just past it and one just inside, and the IM3 test takes the worse side with each side in turn the worse one. The failures of the table above each have a test, among them a sweep that never compresses, a sweep that starts compressed, a sweep with 2.5 dB steps, an envelope whose time constant is longer than the window, and a slow tail of 5 % that leaves the window's end 0.27 dB short.

Ideal class-B stage
^^^^^^^^^^^^^^^^^^^

``tests/cases/class_b.sp`` draws a half-sine current, Imax sin(2 pi f t) during the positive half period and zero otherwise, from VDD into a drain node that carries a parallel LC tank tuned to f and a load resistor to ground. With no knee voltage, the class-B optimum of section 5.3.1.2 is the load line of equation 5.25, R = 2 VDD / Imax, so the fundamental of the drain swing is exactly VDD and the voltage across the current source just touches zero at the current's peak. The stage then has Idd = Imax/pi, a fundamental current of Imax/2 and a drain efficiency of pi/4, 78.5 %, which ``tests/cases/class_b.toml`` records. The tank's Q of 50 rings up with a time constant of Q/pi periods, so the deck runs for 300 periods, and the test checks that the amplitude moves less than 0.001 dB across the last 20 of them before it measures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand calculation
     - Measured
   * - VDD, Imax, f, R
     - 3.3 V, 20 mA, 100 MHz, 330 ohm
     -
   * - fundamental of the drain swing
     - 3.3 V
     - 3.2996 V
   * - Idd
     - 6.3662 mA
     - 6.3663 mA
   * - fundamental of the VDD current
     - 10.000 mA
     - 9.9992 mA
   * - drain efficiency
     - 78.540 %
     - 78.520 %
