Model
=====

The real-number model qvco_model stands in for the macro in digital and trim testbenches. It is a
behavioural SystemVerilog module with a time scale of 1 ps and a precision of 1 fs, written for
Icarus Verilog 13 (``iverilog -g2012``). It computes the oscillation frequency and the tank
amplitude from the tank's inductance and capacitances, and it drives the four clocks from
quarter-period ticks. Every parameter is read at time 0 from the parameter file described below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Description
   * - vdd
     - input
     - real
     - Supply (V), valid from 1.08 to 1.32 V
   * - vtune
     - input
     - real
     - Tuning voltage (V), valid over the tuning grid of the parameter file (0 to 1.2 V)
   * - temp_c
     - input
     - real
     - Die temperature (C), valid from 0 to 105 C
   * - en
     - input
     - logic
     - Enable
   * - band
     - input
     - logic [3:0]
     - BAND code
   * - var_code
     - input
     - logic [2:0]
     - VAR code
   * - icur
     - input
     - logic [2:0]
     - ICUR code
   * - ip, in
     - output
     - logic
     - I clock and its complement
   * - qp, qn
     - output
     - logic
     - Q clock and its complement, qp lagging ip by a quarter period
   * - freq_hz
     - output
     - real
     - The model's own frequency (Hz), 0 while the clocks are stopped
   * - amp_v
     - output
     - real
     - Differential tank amplitude (V), 0 while the clocks are stopped
   * - input_error
     - output
     - logic
     - Asserted while an input is out of range or unknown

With the parameters of one condition, the model computes::

    n       = 1 + VAR[0] + 2 VAR[1] + 4 VAR[2]
    C_var   = n C_on(VTUNE) + (8 - n) C_park
    C_band  = C_band_off + sum over b of BAND[b] C_bit[b]
    C       = C_fixed + C_band + C_var
    f       = offset / (2 pi sqrt(L C))
    units   = 5 + ICUR[0] + 2 ICUR[1] + 4 ICUR[2]
    amp     = A_ref (units / units_ref) (f / f_ref)

C_on is interpolated linearly between the grid points of the tuning voltage. The varactor bank has
eight units, one always on and then 1, 2 and 4 switched by VAR, and every unit that is not selected
holds its park capacitance. C is the differential capacitance of one tank. The offset is the ratio of
the quadrature oscillator's frequency to the tank's resonance. The amplitude is scaled from one core run by the
bank current and by the frequency. This is a first-order law: the tank's parallel resistance goes as
the square of the frequency, while the swing also nears its supply limit, and the same law predicts
0.658 V for the fit's second core run at tt (ICUR 4, 1.97 GHz), which reads 0.571 V. The amplitude
output is therefore good to about 15 % across the bands, and no row judges it.

The parameter file holds five sets of parameters: the four corners of 0 and 105 C by 1.08 and
1.32 V, and the production-test condition (27 C, 1.2 V). Every scalar of a set, and every grid value
of C_on, is interpolated in temperature T and supply V. The bilinear value p_bl(T, V) over the four
corners is corrected toward the test condition (T_t, V_t)::

    p = p_bl(T, V) + (p_test - p_bl(T_t, V_t)) w(T, V)
    w = (T - T0)(T1 - T) / ((T_t - T0)(T1 - T_t)) x (V - V0)(V1 - V) / ((V_t - V0)(V1 - V_t))

where T0, T1 are 0 and 105 C and V0, V1 are 1.08 and 1.32 V. The weight is 1 at the test condition
and 0 on the edges of the range, so the model is exact at all five conditions. Supply pushing and
the temperature drift of the model come from this interpolation alone.

While en is high and every input is valid, the model advances the clocks by one quarter period at
each tick. Every tick takes the inputs present then, and the frequency and amplitude are recomputed
when any input has changed since the last tick. A change of VTUNE, of a code, of the supply or of
the temperature therefore reaches freq_hz and the clocks within one quarter period, and the clock
phase stays continuous. The tick times are accumulated as real numbers, so the rounding of each tick
to 1 fs does not build up over many periods. The clocks start at ip high and qp low whenever they
start or resume. A run of 10 us at fixed inputs took 0.18 s in Icarus 13.

The model has no start-up and no settling. The frequency settles at once, not with the varactor gate
time constant described in Frequency settling.

.. list-table::
   :header-rows: 1

   * - Inputs
     - ip, in, qp, qn
     - freq_hz, amp_v
     - input_error
   * - en low
     - 0
     - 0
     - 0
   * - en high, all inputs valid
     - running
     - computed
     - 0
   * - en unknown, or en high with an input out of range or unknown
     - 0
     - 0
     - 1

The inputs are not checked while en is low. Otherwise a real input outside its range, or an X or Z
on en or any code bit, is reported once with the pin and its value, for example::

    qvco_model: VTUNE = 1.3 V is outside 0 to 1.2 V
    qvco_model: BAND = 10z0 has an unknown bit

The message is printed again only when the bad value changes. The clocks resume as soon as every
input is valid again. A testbench should give its inputs values in their declarations, to avoid a report of
an unknown en at time 0. No output is X or Z after time 0.

The ICUR table of the parameter file is not used by the model itself. It is held in the array
``icur_table`` (16 entries of logic [2:0], indexed by BAND) and returned by the function
``icur_of_band(band_code)``, which other modules can read hierarchically (for example
``dut.icur_table[8]``). The corner name is held in the string ``corner``. Both are valid once the
bit ``loaded`` has risen, which happens at time 0.

The model is verified by the testbench qvco_model_tb, which pytest compiles and runs::

    python3 -m pytest -q tests/test_model.py

The tests check that no output is X or Z after reset, that the clocks run at freq_hz within 0.1 %
with qp lagging ip by a quarter period within 1 %, that freq_hz and amp_v follow the equations above
within 1e-6 relative, that every bad input stops the clocks, and that a faulty parameter file stops
the run.

Model bench
-----------

The model bench (``benches/model_run.py``, bench model of the macro's sign-off) runs once at each
corner. It fits the parameter file from block runs at the corner's process (Model parameter fit),
runs the trim sequence on the model at the test condition (Trim, section Trim procedure), and reads
the frozen codes back with the independent reading of ``model/kvco_tb.sv``. That reading gives
kvco_mhz_v for every band, the lowest and highest over 0 and 105 C by 1.08 and 1.32 V, and
link_margin_mhz for every link frequency. It then holds the model to whole-macro transistor runs at
the corner's own supply and temperature.

The transistor runs take BAND 0, 8 and 15, each with its trimmed VAR code and the ICUR table's
code, one ngspice run a band. VTUNE steps through 0.2, 0.3, 0.9 and 1.0 V, the ends of the tuning
range and the trim's two points, none of which the fit uses. Each run starts in quadrature, holds the
varactor gates with the gate preset from 7 to 17 ns and reads the first point from 21 ns. The tester
drives VTUNE from 100 ohm in these runs, because the fixture's 2 k loop filter would hold every step
for tens of nanoseconds. After each step the gates are preset again for 4 ns, since a step couples
part of itself onto them through the varactors, and the frequency is read 2 ns after the release.
Each point is read over two adjacent windows of ten cycles at the buffer outputs, with trapezoidal
steps of 5 ps, and the change between the two windows is printed as point_drift_pct (row
agreement_settling, at most 0.05 %). The stepped run was checked against single points with the
full preset from 10 to 35 ns (tt, BAND 8, VAR 4, ICUR 3, extracted core, outside CI): 2.21478 against
2.21534 GHz at 0.3 V and 2.42565 against 2.42560 GHz at 0.9 V, 0.025 % and 0.002 % apart. That
stepped run held its first preset from 8 to 20 ns and read each point 3 ns after the release, against
7 to 17 ns and 2 ns now, and the shorter timing was not checked against single points again.

The bench prints f_err_pct, the model's distance from the transistors at each of the twelve points
(row model_agreement), and kvco_err_pct, the distance of the model's KVCO over 0.3 to 0.9 V from the
transistors' at each band (row kvco_agreement, at most 5 %). At a corner it takes about 1300 to
1600 s of ngspice CPU, three runs at a time, of which the fit is about 400 to 500 s.

Model records
-------------

The frequency of every band and VAR code against VTUNE at each corner would take hundreds of
whole-macro runs, so it is recorded from the model. ``make model-records`` runs the model bench at
tt, slow and fast and then ``tools/model_records.py``, which reads each corner's fitted parameters
and writes the model's frequency for BAND 0 to 15, VAR 0 to 7 and VTUNE 0 to 1.2 V in 0.1 V steps,
with the ICUR table's code, at the corner's own supply and temperature, to ``doc/model_records.csv``.
The committed file was written by the same script from the model bench folders of the CI run of
commit 93800d5.

At VAR 4, the code of the coverage rows, the records give the following ends of the tuning range.
The cover testbench's transistor runs of the same CI run are beside them; they were not used by the
fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - BAND 15 at 0.2 V, model (GHz)
     - cover, transistors (GHz)
     - BAND 0 at 1.0 V, model (GHz)
     - cover, transistors (GHz)
   * - tt
     - 2.0261
     - 2.0248
     - 2.8120
     - 2.8094
   * - slow
     - 2.0056
     - 2.0065
     - 2.8592
     - 2.8594
   * - fast
     - 2.0424
     - 2.0380
     - 2.7589
     - 2.7527

Parameter file
--------------

The file is given by the plusarg ``+qvco_params=PATH`` and read once at time 0. Lines that begin
with # are comments, and blank lines are ignored. Values are in SI units and are separated by
spaces. The keys must appear in the order of the table, first the head and then exactly five sets,
each opened by ``set`` and closed by ``end``. The four corners and the test condition may come in
any order.

.. list-table::
   :header-rows: 1

   * - Key
     - Values
     - Content
   * - corner
     - 1
     - Name of the process corner (text)
   * - inductance_h
     - 1
     - Differential inductance of one tank (H)
   * - vtune_grid_v
     - 13
     - Tuning grid (V), rising from 0 to 1.2 V
   * - icur_table
     - 16
     - ICUR code (0 to 7) of BAND 0 to 15
   * - set
     - 2
     - Temperature (C) and supply (V) of the set
   * - capacitance_fixed_f
     - 1
     - Fixed tank capacitance (F)
   * - capacitance_band_off_f
     - 1
     - Band bank capacitance with every bit off (F)
   * - capacitance_band_bit_f
     - 4
     - Added capacitance of BAND bits 0 to 3 (F)
   * - capacitance_unit_on_f
     - 13
     - Capacitance of one selected varactor unit at each grid point (F)
   * - capacitance_unit_park_f
     - 1
     - Capacitance of one parked varactor unit (F)
   * - offset
     - 1
     - Ratio of the oscillation frequency to the tank resonance
   * - amplitude_v
     - 3
     - Reference amplitude (V), its bank units and its frequency (Hz)
   * - end
     - 0
     - Closes the set

For example, the head and the first set, with illustrative numbers::

    corner tt
    inductance_h 3.0e-09
    vtune_grid_v 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
    icur_table 1 1 1 1 2 2 2 2 3 3 3 3 3 4 4 4
    set 0 1.08
    capacitance_fixed_f 8.1e-13
    capacitance_band_off_f 1.5e-13
    capacitance_band_bit_f 2.0e-14 4.0e-14 8.0e-14 1.6e-13
    capacitance_unit_on_f 3.0e-14 2.9e-14 2.8e-14 2.7e-14 2.6e-14 2.4e-14 2.25e-14 2.1e-14 1.95e-14 1.8e-14 1.7e-14 1.6e-14 1.5e-14
    capacitance_unit_park_f 3.0e-14
    offset 1.012
    amplitude_v 0.55 6 2.45e9
    end

Every problem with the file ends the run with ``$fatal`` and a message that names the file and the
line. The problems are a missing plusarg, a file that cannot be opened, a key out of order or
missing, a line with the wrong number of values, a value that is not a number, a capacitance,
inductance, offset or amplitude value that is not positive, an ICUR code that is not an integer from
0 to 7, a grid that does not rise, a set that is neither a corner nor inside the corners, a second
set at one condition, fewer than five sets, and any line after the fifth set. Conditions are matched
within 1e-9.
