Crossing corners
================

The sign-off corners move process, supply, temperature and passives together (tt; ss, 1.08 V, 0 C,
passives wcs; ff, 1.32 V, 105 C, passives bcs). Three crossings of those ranges are run outside CI,
with every block's block testbench, osc and startup, and the core operating point:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
     - IREF
   * - slow_bcs
     - ss
     - 1.08
     - 0
     - bcs
     - 0.9 x
   * - fast_low
     - ff
     - 1.08
     - 105
     - bcs
     - 1.1 x
   * - fast_wcs
     - ff
     - 1.32
     - 105
     - wcs
     - 1.1 x

The corners are in benches/crossings/corners.toml, and the run is::

    make crossings

which runs ``signoff sim benches/crossings/qvco.toml char ind capbank varbank bias cmlbuf divider
osc startup --corner slow_bcs,fast_low,fast_wcs`` and ``signoff sim benches/crossings/qvco_devices.toml
core_op`` at the same corners. The figures below are from that run on the schematic, with the
ICUR table, the band park at 0.7 VDD and the sink gate filter, before the cascode gate filter was
added to the bias block (that filter changes no DC level).

Macro
-----

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_bcs
     - fast_low
     - fast_wcs
     - Limit
   * - I-to-Q lead after a wrong-mode start, worst of BAND 0, 8, 15 (deg)
     - 89.97
     - 90.02
     - 89.92
     - 80 to 100
   * - Lead drift between the two windows (deg)
     - 0.057
     - 0.012
     - 0.003
     - at most 0.05
   * - Power at BAND 8 (mW)
     - 4.31
     - 5.73
     - 7.72
     - at most 10
   * - Least buffer swing (Vpp)
     - 0.683
     - 0.742
     - 0.961
     -
   * - Frequency at 0.6 V, BAND 15 and BAND 0 (GHz)
     - 2.290, 2.874
     - 2.178, 2.678
     - 2.045, 2.585
     -
   * - Start-up, EN to 90 % of the final amplitude (ns)
     - 10.5 to 14.1
     - 9.5 to 11.1
     - 9.0 to 11.9
     - at most 30
   * - VBP within 1 % after EN (ns)
     - 2.75
     - 1.89
     - 2.10
     - at most 8
   * - Bank source-drain at the balanced point (V)
     - 0.149
     - 0.365
     - 0.578
     - at least 0.15
   * - Coupling ratio m
     - 0.366
     - 0.364
     - 0.367
     - 0.3 to 0.5
   * - n-well current against the core current (%)
     - 0.00005
     - 0.026
     - 0.028
     - at most 1

Every block testbench ran at every crossing. The divider latch load divides a 0.8 Vpp clock at
2.15 and 2.80 GHz at all three, the buffer gives 0.74 to 1.05 Vpp, VBP's mirror current is within
3.7 % of 16 x IREF, the inductor's Q is 10.0 at 2.45 GHz, and the varactor gate line stays within
0.012 V per volt of supply.

Misses
------

* The lead drift after a wrong-mode start is 0.057 degrees at slow_bcs against the 0.05 of the
  settling row. The lead itself is 89.97 degrees, so the run locks, only more slowly at the cold,
  low-supply corner with the fast passives. The osc testbench has since been lengthened from 90 to
  120 ns, which brought the slow corner from 0.072 to 0.034 degrees; the crossing was not rerun.
* The bank's source-drain voltage at the balanced point is 0.149 V at slow_bcs, as at slow
  (0.147 V); bank_headroom is listed for both.
* At fast_low the divider latch load does not divide a 0.5 Vpp clock (ratio 0.88 at 2.15 GHz and
  1.18 at 2.80 GHz), as at fast; it is listed as divider_05vpp.

Extracted core
--------------

``make crossings`` was run once more on a fresh clone of commit 02398f6, with qvco_core extracted
from its layout (the dummy and bank repairs), the ICUR table of the extracted core and trapezoidal
steps. It took 1293 s on 8 cores beside other runs. The whole-macro and core figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_bcs
     - fast_low
     - fast_wcs
     - Row's limit
   * - I-to-Q lead after a wrong-mode start, worst band (deg)
     - 90.056
     - 90.041
     - 89.947
     - 80 to 100
   * - Lead drift between the windows (deg)
     - 0.014
     - 0.004
     - 0.015
     - at most 0.05
   * - I/Q error at BAND 0 with no mismatch, worse edge (deg)
     - 0.039
     - 0.036
     - 0.053
     - at most 1
   * - n-well current of the pairs against the core current, BAND 8 (%)
     - 0.0002
     - 0.020
     - 0.023
     - at most 1
   * - Power at BAND 8 (mW)
     - 4.57
     - 6.08
     - 8.23
     - at most 10 (typical)
   * - Start-up, BAND 15 and BAND 0 (ns)
     - 14.3, 12.2
     - 13.3, 10.4
     - 11.0, 8.7
     - at most 30
   * - VBP settling after EN (ns)
     - 2.27
     - 2.09
     - 2.32
     - at most 8
   * - Bank source-drain voltage at the balanced point, schematic core (V)
     - 0.135
     - 0.343
     - 0.554
     - at least 0.15 (slow)

Every row was met at every crossing but bank_headroom at slow_bcs (0.135 V, at BAND 8's new
ICUR 3), which is listed. The divider, inductor, varactor bank, band bank, buffer and device
testbenches ran as well. The bias testbench stopped on its IREF step measure in this run, as the
failure note on the bias bench's IREF step describes, so it gave no figures here. The crossing with IREF
10 % high at slow is not yet run and is listed.
