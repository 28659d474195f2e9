Trim
====

The macro holds no logic, and its BAND, VAR and ICUR codes are fuse pins. Every die is trimmed
once at production test. The tester measures the oscillation frequency at two tuning voltages for
every band and varactor code, chooses one VAR code for each band and one BAND for each link
frequency, and the chosen codes are then fused. ICUR is not measured. It is taken for each band
from the ICUR table.

Trim procedure
--------------

Test condition
~~~~~~~~~~~~~~

The whole trim runs at the supply and temperature below, with the codes and VTUNE stepped as listed.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
   * - VDD
     - 1.2 V
   * - Temperature
     - 27 C
   * - IREF
     - 50 uA
   * - EN
     - high for the whole trim
   * - BAND
     - 0 to 15 in turn
   * - ICUR
     - the ICUR table's code for the band applied
   * - VAR
     - 0 to 7 in turn within each band
   * - VTUNE
     - 0.3 V, then 0.9 V, for each VAR code

The tester waits 10 us after EN is raised and after every band change, and 1 us after every VTUNE
step. A VAR change is always followed by the step to 0.3 V, so it gets the same 1 us. The wait after
a band change is required by design review case C2.2 (Design review, section Readings of the
topology changes), and it also covers the frequency settling after enable given in Frequency
settling, section Settling after enable.

Frequency measurement
~~~~~~~~~~~~~~~~~~~~~

The frequency is measured by counting the rising edges of IP while a gate of T = 1 us is open, and
it is the count divided by T. Depending on the phase of the gate against the clock, the count can be
one edge off, and each reading is therefore good to 1/T = 1 MHz. A KVCO taken from two readings
0.6 V apart is good to 2 MHz / 0.6 V, about 3.3 MHz/V or about 1 % of the 300 MHz/V target. A
longer gate would lower this error in proportion, at the cost of test time.

A reading is invalid when no edge arrives during the gate or when IP is at an unknown level (X or Z
in simulation) at any time during it. An invalid reading stops the trim with an error that names
the band, the VAR code and the VTUNE point, and no code is chosen for that die.

Choice of VAR
~~~~~~~~~~~~~

For each band and VAR code the tester computes

   KVCO = (f(0.9 V) - f(0.3 V)) / 0.6 V

and chooses, among the codes whose KVCO lies within 200 to 400 MHz/V, the one nearest 300 MHz/V.
If no code of a band lies inside that window, the code nearest 300 MHz/V is chosen and the tester
reports the band as outside the window.

Choice of BAND
~~~~~~~~~~~~~~

The link frequencies are 2.30 to 2.60 GHz in 50 MHz steps. For each of them the tester estimates,
for every band at its chosen VAR code, the VTUNE that gives the link frequency, from a straight line
through the band's two counted points:

   VTUNE = 0.3 V + (f_link - f(0.3 V)) x 0.6 V / (f(0.9 V) - f(0.3 V))

The band whose estimate is nearest 0.6 V is chosen, which leaves the PLL the most tuning range to
either side. A band whose counted frequency does not rise from 0.3 V to 0.9 V is passed over.

Fused codes
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Code
     - Fused
     - Chosen by
   * - VAR[2:0]
     - one for each of the 16 bands
     - KVCO nearest 300 MHz/V at the test condition
   * - ICUR[2:0]
     - one for each of the 16 bands
     - the ICUR table below, not measured
   * - BAND[3:0]
     - one for each of the 7 link frequencies
     - the estimated VTUNE nearest 0.6 V

The codes are chosen at the test condition alone and then frozen. A die is then used over 1.08 to
1.32 V and 0 to 105 C with the same codes. KVCO and the reach of each link frequency must therefore
be shown with the frozen codes at the extremes of that range, as described in the next section.

The ICUR codes below are those of ICUR table, section Table.

.. list-table::
   :header-rows: 1

   * - BAND
     - ICUR
   * - 0 to 3
     - 1
   * - 4 to 7
     - 2
   * - 8 to 12
     - 3
   * - 13 to 15
     - 4

Testbenches
-----------

The procedure is carried out on the real-number model by the SystemVerilog testbench trim_tb, and
its result is read back by kvco_tb. Both run in Icarus Verilog 13 (``iverilog -g2012``).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Contents
   * - trim_tb
     - The procedure above on qvco_model, counting IP with the edge_counter module. It writes the
       frozen codes to the codes file and prints one line for each band and link frequency, with no
       judged figures.
   * - kvco_tb
     - Reads the codes file and the parameter file. For every band, with its frozen VAR and its
       ICUR, it reads the model's own freq_hz at 0.3 and 0.9 V at 0 and 105 C by 1.08 and 1.32 V,
       and prints the lowest and the highest KVCO as kvco_mhz_v. For every link frequency and its
       band it reads freq_hz at 0.2 and 1.0 V at the same four extremes, and prints the worst of
       min(f(1.0 V) - f_link, f_link - f(0.2 V)) as link_margin_mhz, which is negative where the
       link frequency is not reached.
   * - counter_tb
     - Known-answer tests on a stub oscillator: a 2.4 GHz clock counted within one edge, a
       straight tuning law of 300 MHz/V read back within 2 % by the trim's own KVCO function (a
       wrong VTUNE step or a swapped pair must fall outside), and a missing, an X and a Z clock
       each reported invalid.

kvco_tb shares no code with trim_tb or the counter and uses no edge counting, so a counting slip in
the trim cannot also hide in the judged KVCO (design review case P3, Design review, section
Findings on the plan for layout and model). It stops with an error on a missing file, a line it
cannot parse, a band without a code, an ICUR code that differs from the table, or a missing link
frequency.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Testbench
     - Meaning
   * - +qvco_params=PATH
     - all
     - The model's parameter file. The testbenches read only its icur_table line.
   * - +trim_codes=PATH
     - trim_tb, kvco_tb
     - The codes file, written by trim_tb and read by kvco_tb
   * - +gate_ns=T
     - trim_tb
     - Gate time, 1000 ns unless given
   * - +settle_ns=T
     - trim_tb, kvco_tb
     - Wait after every VTUNE step, 1000 ns in trim_tb and 200 ns in kvco_tb unless given
   * - +band_settle_ns=T
     - trim_tb
     - Wait after EN and after every band change, 10000 ns unless given

The codes file holds one line for each band and one for each link frequency::

   band B var V icur I kvco_mhz_v K f03_hz F f09_hz F
   link F_HZ band B vtune_est V

The model has no settling of its own, which is why kvco_tb waits only 200 ns. A whole trim of 16
bands, 8 codes and 2 points (672 us of simulated time) took 7.4 s on qvco_model in Icarus 13, and
the reading by kvco_tb took 0.3 s. These runs used the test parameter file of the trim tests, not
a fitted corner, so they check the sequence and give no figure of the design.
