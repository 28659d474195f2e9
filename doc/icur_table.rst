ICUR table
==========

The fuse block holds one ICUR code for each of the 16 bands. The code adds bank units to the fixed
M0 of each core's current bank (five units, then one, two and four units for ICUR bits 0, 1 and 2,
0.15 mA a unit at typical). The tank's parallel resistance goes as the square of the frequency,
because the inductor's series resistance is fixed, so the lower bands (higher BAND codes) need more
current for the same amplitude.

The code of a band is the lowest one that meets all three conditions below on transistors at the
slow corner (ss, 1.08 V, 0 C), with qvco_core extracted from its layout and the other blocks as
schematics, with a noise start from EN at VAR 4 and 0.6 V tune.

.. list-table::
   :header-rows: 1

   * - Condition
     - Limit
     - Margin over
   * - Differential buffer swing into the latch load, I and Q
     - at least 0.6 Vpp
     - the specification's 0.5 Vpp
   * - Tank amplitude, differential peak
     - at least 0.5 V
     - none, it is the tank amplitude budget itself
   * - EN's 50 % point to 90 % of the final buffer amplitude
     - at most 24 ns
     - the specification's 30 ns

Search
------

The search is the command bench icur of benches/icur.toml, outside CI. It runs BAND 0 to 7 and
BAND 8 to 15 as two chains side by side. The first band of a chain is searched both ways from a
starting code, and every later band starts at its lower neighbour's code and only moves up. Each
trial is one 36 ns transient with trapezoidal steps of 10 ps, and the final amplitude is taken over its last 4 ns. The table file
benches/icur_table.csv is generated from the run's values.csv by benches/icur_table.py and must not
be edited by hand. Both steps are run by::

    make icur ICUR_OUT=build/signoff/bk-icur

which runs ``signoff sim benches/icur.toml icur --corner slow -j 2 --out build/signoff/bk-icur`` and
then ``python3 benches/icur_table.py build/signoff/bk-icur/spec/values.csv``.

Table
-----

The values below are from ``make icur`` on a clone of commit 3588902, the core as drawn with its
dummy and bank repairs (extracted, slow corner). The search ran 21 trials in 1929 s on two cores
(3286 s of ngspice CPU). Every trial that failed, failed on the tank amplitude alone: BAND 0 at
ICUR 0 (0.485 V), BAND 4 at ICUR 1 (0.492 V), BAND 8 at ICUR 2 (0.498 V) and BAND 13 at ICUR 3
(0.487 V). Against the earlier table from the schematic core, BAND 4 moves from ICUR 1 to 2 and
BAND 8 from 2 to 3, the two bands whose margin on the schematic core was smallest.

.. list-table::
   :header-rows: 1

   * - BAND
     - ICUR
     - Swing (Vpp)
     - Tank peak (V)
     - Start-up (ns)
   * - 0
     - 1
     - 0.779
     - 0.567
     - 12.8
   * - 1
     - 1
     - 0.775
     - 0.549
     - 13.6
   * - 2
     - 1
     - 0.770
     - 0.530
     - 14.7
   * - 3
     - 1
     - 0.764
     - 0.512
     - 16.3
   * - 4
     - 2
     - 0.785
     - 0.564
     - 15.8
   * - 5
     - 2
     - 0.781
     - 0.548
     - 17.3
   * - 6
     - 2
     - 0.777
     - 0.532
     - 19.0
   * - 7
     - 2
     - 0.772
     - 0.515
     - 17.8
   * - 8
     - 3
     - 0.790
     - 0.561
     - 15.2
   * - 9
     - 3
     - 0.786
     - 0.547
     - 15.6
   * - 10
     - 3
     - 0.782
     - 0.532
     - 16.1
   * - 11
     - 3
     - 0.778
     - 0.517
     - 17.0
   * - 12
     - 3
     - 0.773
     - 0.502
     - 17.9
   * - 13
     - 4
     - 0.790
     - 0.546
     - 16.8
   * - 14
     - 4
     - 0.786
     - 0.532
     - 18.0
   * - 15
     - 4
     - 0.782
     - 0.518
     - 19.5

Every testbench that runs the macro takes its ICUR code from this table for the band it runs.
The table must be made again whenever the core, the bank or the bias changes.
