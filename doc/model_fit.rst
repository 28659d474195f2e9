Model parameter fit
===================

The real-number model of the macro computes each tank's frequency from one inductance, a fixed
capacitance, the band bank's and the varactor bank's capacitances and an offset factor. Every
capacitance is the large-signal differential capacitance that one tank sees at its oscillation
amplitude. tools/model_fit.py measures them at one corner from block testbenches and writes the
parameter file that the model reads. It runs the corner's signoff header and netlist, so the
cells are simulated as signoff sees them (qvco_core extracted, the other cells as schematics),
and it never runs the whole macro.

The fit is run as::

   python3 tools/model_fit.py --header H --netlist N --corner tt --workdir DIR --out params.txt --jobs 3

or from Python as ``fit_corner(header, netlist, corner, workdir, jobs=3)``, which returns the
path of the file it wrote.

Conditions
----------

Every corner gets five parameter sets, one for each condition below. A condition's header is the
corner's header with its ``.temp`` and ``.param vdd=`` lines replaced. Every other line is kept,
so the process, resistor and capacitor corners and iref_scale stay those of the corner. A header
without exactly one of each line is an error.

.. list-table::
   :header-rows: 1

   * - Set
     - TEMP (C)
     - VDD (V)
   * - 1
     - 0
     - 1.08
   * - 2
     - 0
     - 1.32
   * - 3
     - 105
     - 1.08
   * - 4
     - 105
     - 1.32
   * - 5 (production test)
     - 27
     - 1.2

Testbenches
-----------

Core
   qvco_core with an ind_q10 and a kit MIM (cap_cmim) on each node of both tanks. The mirror is
   fed as in the core_tank testbench and the tanks are started with I leading Q by the kick
   drive (2 mA for 2 ns at about the expected frequency). The two runs are a small tank
   (23 um MIMs, ICUR 1, near 2.81 GHz) and a large one (41 um MIMs, ICUR 4, near 1.97 GHz), which
   bracket the macro's range. Trapezoidal integration with a 5 ps maximum step is used, as
   given in the Integration method and time step document. The frequency is read over the last
   ten cycles, and the frequency of the ten cycles before must agree within 0.05 %.
   With the MIM pair's measured differential capacitance C_i at each run,
   1/f^2 = (2 pi)^2 L (C_core + C_i) / offset^2 gives the core's capacitance and the offset.
   C_core includes the inductor's own shunt capacitance.

Varactor bank
   One varbank with its gate bias line from its own iref reference, as in the varbank
   testbench. Every one of its 16 gates is pulled to the line by its cycle average (the
   gate_hold of the gate preset) from 0.5 ns to 5 ns and let go by 7 ns, and the capacitance is
   read from 12.7 ns to 16 ns. The gates hold their charge with a time constant of about 1.6 us
   afterwards, as they do in the macro. In the steep part of the curve the capacitance still
   creeps for some nanoseconds after the release (at slow, 0 C, 1.08 V, VAR 7, 0.5 V it read
   415.3 fF from 7.7 to 11 ns, with 0.19 % between the window's halves, and 416.5 fF from 12.7 to
   16 ns, with 0.03 %), so the reading waits until 16 ns. VAR 7 at each of the 13 VTUNE points gives
   capacitance_unit_on_f as an eighth of the bank. VAR 0 at 0.6 V gives
   capacitance_unit_park_f as a seventh of what is left after one on unit. The second bank that
   shares the line in the macro is left out, because the line carries no DC load.

Band bank
   One capbank at BAND 0, 1, 2, 4 and 8, each from its own operating point. After a change from
   BAND 15 to BAND 0 the switch nodes need 0.81 us to come within 1 % of the park level (tt,
   27 C, 1.2 V, the capbank testbench's transient), which no driven run could cover.

Fixed remainder
   One cmlbuf with its tail reference from a diode of the bias block's vbn size at IREF, its
   outputs loaded by the macro's 15 fF wire loads and a divider latch pair from the testbench
   load deck, and the three kit cparasitic instances that the macro places on one tank (25 fF
   on each node, 5 fF across). capacitance_fixed_f is the sum of C_core, the buffer and the
   wires.

Every block is driven differentially at 2.45 GHz through 1 ohm on each side, at the core's
common mode and at the mean of the two core runs' differential amplitudes. The capacitance is
taken from the fundamentals of the differential voltage and of the differential current over the
last eight cycles. The two halves of that window must agree within 0.1 %. The driven runs use
trapezoidal integration with a fixed 10 ps step, which reads a capacitor's current high by
tan(x)/x with x = pi f h (0.20 % at 2.45 GHz). That factor is divided out.

Any ngspice error, missing output, value that is not finite or settling figure over its limit
stops the fit with a message and a non-zero exit.

Each condition costs six ngspice runs (two core runs, two varactor bank runs of seven points
each, one band bank run of five codes and one run of the fixed remainder), at most ``jobs`` at a
time with one thread each, and about 100 s of CPU time at tt.

Sources of the parameters
-------------------------

The file's format is given in Model, section Parameter file. Each value comes from the runs above.

.. list-table::
   :header-rows: 1

   * - Line
     - Source
   * - ``corner``
     - command line
   * - ``inductance_h``
     - ldiff of ind_q10 in the netlist, found exactly once
   * - ``vtune_grid_v``
     - fixed, 0.0 to 1.2 V in 0.1 V steps
   * - ``icur_table``
     - the ICUR table (header line ``band,icur``)
   * - ``capacitance_fixed_f``
     - C_core + buffer + wires
   * - ``capacitance_band_off_f``
     - band bank at BAND 0
   * - ``capacitance_band_bit_f``
     - C(2^b) - C(0)
   * - ``capacitance_unit_on_f``
     - VAR 7 / 8 at each grid point
   * - ``capacitance_unit_park_f``
     - (C(VAR 0) - C_on(0.6 V)) / 7
   * - ``offset``
     - the two core runs
   * - ``amplitude_v``
     - the small-tank core run (ICUR 1, 6 units)

Convergence checks
------------------

The checks below were run at tt, 27 C, 1.2 V with the extracted core.

Core run length. The two core runs were run to 24 ns with the kick released at 3 ns. The
settling figure (change between consecutive ten-cycle windows) fell below 0.05 % at 12 ns for the
small tank and at 15 ns for the large one. The fit stops the runs at 15.9 ns and 19.0 ns, where
the figures are 0.0070 % and 0.0034 % and the frequencies are within 0.003 % of those at 24 ns.

Varactor bank step and gate preset. These runs drove VAR 7 at VTUNE 0.6 V with 0.29 V a side.
The capacitance is after the step correction, over the last eight cycles.

.. list-table::
   :header-rows: 1

   * - Step (ps)
     - Preset strength and end (ns)
     - Stop (ns)
     - Capacitance (fF)
     - CPU time (s)
   * - 2.5
     - 2, 8
     - 16
     - 351.417
     - 13.1
   * - 5
     - 2, 8
     - 16
     - 351.416
     - 7.5
   * - 10
     - 2, 8
     - 13.5
     - 351.419
     - 3.8
   * - 5
     - 2, 12
     - 20
     - 351.496
     - 9.5
   * - 5
     - 2, 4
     - 12
     - 351.909
     - 5.6
   * - 10
     - 2, 6
     - 12
     - 351.679
     - 3.2
   * - 10
     - 3, 5
     - 11
     - 351.630
     - 3.0
   * - 10
     - 4, 4
     - 10
     - 351.766
     - 2.9
   * - 10
     - 4, 3
     - 9
     - 352.271
     - 2.8

The fit uses a 10 ps step with the preset at strength 3 ending at 5 ns. It reads 0.06 % above the
runs with the longest presets, which is about 0.02 % of a tank's capacitance. A window cut at
the nearest sampled points read 0.3 % low at 5 ps, so the window edges are interpolated.

Band bank, buffer, wires and MIMs. The fit's runs at 10 ps were repeated at 2.5 ps. Every
capacitance agreed within 0.01 % (BAND 0 106.644 fF in both, BAND 8 382.929 against
382.931 fF, buffer 15.679 against 15.678 fF, MIMs 398.590 against 398.592 fF and 1264.024 against
1264.033 fF). The large-signal BAND 0 capacitance is 1.5 % above the capbank testbench's AC figure
of 105.11 fF.

Fitted parameters
-----------------

The table gives the fit at tt (mos_tt, res_typ, cap_typ, hbt_typ, dio_tt, iref_scale 1.0,
no mismatch) with the extracted qvco_core and the other cells as schematics, from one run of
``tools/model_fit.py`` outside CI. inductance_h is 3.8 nH. The whole fit took 393.7 s of ngspice
CPU time. That run read the varactor bank from 7.7 to 11 ns. The bench now reads it from 12.7 to
16 ns (see the failure note on the varactor fit). At slow, 0 C, 1.08 V, VAR 7, 0.5 V that moved
the reading by 0.28 %, and the values in the table were not fitted again.

.. list-table::
   :header-rows: 1

   * - Parameter
     - 0 C, 1.08 V
     - 0 C, 1.32 V
     - 105 C, 1.08 V
     - 105 C, 1.32 V
     - 27 C, 1.2 V
   * - Small tank (GHz)
     - 2.81637
     - 2.80892
     - 2.79400
     - 2.78901
     - 2.80791
   * - Large tank (GHz)
     - 1.97504
     - 1.97301
     - 1.96430
     - 1.96277
     - 1.97155
   * - C_core (fF)
     - 438.830
     - 444.182
     - 447.370
     - 450.744
     - 442.955
   * - Buffer (fF)
     - 15.483
     - 15.625
     - 15.964
     - 16.080
     - 15.678
   * - Wires (fF)
     - 17.500
     - 17.500
     - 17.500
     - 17.500
     - 17.500
   * - capacitance_fixed_f (fF)
     - 471.813
     - 477.307
     - 480.834
     - 484.324
     - 476.133
   * - offset
     - 0.998212
     - 0.998751
     - 0.995412
     - 0.995615
     - 0.997686
   * - capacitance_band_off_f (fF)
     - 107.697
     - 105.493
     - 108.031
     - 105.837
     - 106.644
   * - capacitance_band_bit_f, bit 0 (fF)
     - 34.456
     - 34.613
     - 34.441
     - 34.600
     - 34.535
   * - capacitance_unit_on_f at 0.0 V (fF)
     - 88.234
     - 88.220
     - 86.450
     - 86.451
     - 87.756
   * - capacitance_unit_on_f at 0.6 V (fF)
     - 43.876
     - 44.118
     - 44.761
     - 45.108
     - 44.202
   * - capacitance_unit_on_f at 1.2 V (fF)
     - 31.645
     - 31.646
     - 31.407
     - 31.409
     - 31.569
   * - capacitance_unit_park_f (fF)
     - 32.236
     - 31.469
     - 31.944
     - 31.222
     - 31.785
   * - amplitude_v (V, at 6 units)
     - 0.6296
     - 0.6491
     - 0.5566
     - 0.5721
     - 0.6249
   * - Block drive (V differential)
     - 0.6003
     - 0.6233
     - 0.5288
     - 0.5476
     - 0.5981

Bits 1 to 3 are two, four and eight times bit 0 within 0.01 %, because the bank's units are
identical. The parameter file holds every value.

At BAND 0, VAR 4, VTUNE 0.6 V, ICUR 1, 27 C and 1.2 V the fitted model gives 2.7165 GHz. The
iq testbench's circuit at the same point reads 2.71879 GHz (trapezoidal, 5 ps, extracted core,
no mismatch, given in the Integration method and time step document), so the model is 0.08 %
low there. Over the codes at tt the model spans 1.918 GHz (BAND 15, VAR 7, 0 V) to 2.818 GHz
(BAND 0, VAR 7, 1.2 V).

The amplitude scaling is coarser than the frequency. From the small-tank run, amplitude_v
predicts 0.658 V for the large-tank run (ICUR 4, 1.97 GHz), which reads 0.571 V, so the model's
amplitude is about 15 % high at the bottom of the range at tt. The capacitances were measured
at the mean of the two runs' amplitudes.
