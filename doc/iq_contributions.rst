I/Q error contributions
=======================

The I/Q error is the I-to-Q lead's distance from 90 degrees at BAND 0, VAR 4 and 0.6 V tune, read by
the iq testbench after a quadrature start. Its random part comes from mismatch between the two
cores and their tanks. To find which devices dominate, the iq testbench is run on copies of the
project in which only one group of kit devices keeps its mismatch. Every other kit instance is
placed as a copy of the kit's subcircuit whose random calls keep their draws but have their
variation scaled by 1e-30, so each group sees exactly the values that it has in the full run with
the same seed (see the failure note on mismatch groups). The script is benches/iq_groups.py, run
outside CI, for example::

    python3 benches/iq_groups.py pairs bank --revision worktree --corner slow --samples 4 -j 2

Groups
------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - pairs
     - the cross-coupled and coupling pairs of both cores, the n-well taps and the coupling lag
       resistors
   * - cross
     - the cross-coupled pairs and the n-well taps
   * - coupling
     - the coupling pairs
   * - lag
     - the coupling lag resistors
   * - bank
     - the current bank units, the mirror devices and the ICUR switches
   * - buffer
     - both CML buffers, except their input MIM capacitors
   * - bufpair
     - the buffers' input pairs
   * - bufload
     - the buffers' load resistors
   * - buftail
     - the buffers' tails, gate bias replicas and gate resistors
   * - varactor
     - the NMOS varactors of both varactor banks
   * - vargen
     - the varactor gate bias generator of each varactor bank
   * - varswitch
     - the varactor control switches and gate resistors
   * - varbias
     - vargen and varswitch together
   * - capbank
     - the band switches, their drivers and the park level, MIM excluded
   * - mim
     - every MIM capacitor of the macro
   * - none
     - no mismatch in the macro; the latch loads of the testbench keep theirs

Results at slow
---------------

Samples 16 and 13 were the worst of the 20 at every corner in the CI run of commit 98afc26. They
were run alone at slow, on copies of the run folders that ``signoff sim signoff/qvco.toml iq --corner slow --samples 2`` wrote, with
the seed option set to 13 or 16 and the masking of benches/iq_groups.py applied to the cells file.
All runs are on the schematic at ss, 1.08 V, 0 C, with BAND 0 at ICUR 1 as in the ICUR table, on
the circuit of commit a8fe8f8 (one gate bias generator and line for each varactor bank). The table
gives each group's lead minus the lead of the none run of the same seed (90.07 and 90.15
degrees), in degrees.

.. list-table::
   :header-rows: 1

   * - Group
     - Sample 16
     - Sample 13
   * - all (the full run)
     - +3.55
     - -3.12
   * - varbias
     - +2.05
     - -1.61
   * - buffer
     - +0.94
     - -0.95
   * - pairs
     - +0.72
     - +0.04
   * - bank
     - +0.08
     - -0.82
   * - varactor
     - -0.17
     - +0.04
   * - capbank
     - -0.09
     - +0.13
   * - mim
     - +0.00
     - -0.01
   * - bias
     - +0.00
     - +0.00
   * - sum of the groups
     - +3.53
     - -3.18

The groups add up to the full run within 0.06 degrees, so the error is linear in the mismatch at
this size. In sample 16 the pairs' part splits into +0.39 for the cross-coupled pairs, +0.29 for
the coupling lag resistors and +0.03 for the coupling pairs.

The varactor gate bias generators dominate. Each bank had its own, so their offset set the two
tanks' gates apart. With the two banks' lines joined by a 0 V source in the same run folders, the
samples gave 1.58 and 1.41 degrees instead of 3.62 and 2.97. The same two samples with BAND 0 at
ICUR 2 instead of 1, lines still apart, gave 2.80 and 2.36 degrees, so a larger core current
lowers the error by about a fifth.

Sizing
------

The changes below were made for the I/Q error, each against the group that it addresses.

* Pairs: every pair is eight instances a side instead of four, with the same total width. The
  kit draws each instance's length error whole (2 nm at one sigma on a 0.3 um gate, whatever the
  width), so more instances average it.
* Buffer: the input pair is four instances a side of 4.2u/0.26u, the replica 2.4u/0.26u and the
  input MIM 100 fF.
* Varactor gate bias: the diodes of 0.3u/0.3u were replaced by the IREF-derived generator of larger
  devices, for supply pushing and noise as well.
* Varactor gate bias line: the two banks' lines are one net in the macro, with both generators on
  it (design review, readings of the topology changes, C6).
* Coupling lag resistors: 2u/5.04u instead of 1u/2.4u, the same 687 ohm with half the mismatch.

The first three were made on group runs that used mm_ok=0, whose draws did not match the full
run; the spreads they gave at tt (0.75 degrees for the varactor gate bias, 0.42 for the banks, 0.31
for the buffer and 0.16 for the pairs, four seeds each) are group-only samples, but not parts of
the full run's samples. With those three changes, the CI run of commit 98afc26 gave 2.61 degrees
at tt, 3.62 at slow and 2.56 at fast (20 samples each, samples 13 or 16 the worst).

Result
------

With the joined line and the earlier lag resistors, ``signoff sim signoff/qvco.toml iq --corner
slow --samples 20`` and the same command at tt and fast (schematic) gave these worst errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst of 20 (deg)
     - Sample
     - Second (deg)
   * - tt
     - 1.47
     - 16
     - 1.41 (sample 13)
   * - slow
     - 1.58
     - 16
     - 1.41 (sample 13)
   * - fast
     - 1.85
     - 13
     - 1.62 (sample 16)

Samples 16 and 13 at slow read the same figures as the joined runs above, which confirms that
the joint in the netlist does what the 0 V source did. Every corner now meets the aim of 2.0
degrees before layout. The 1 degree stretch is missed.

With the line joined, the buffers are the largest part of the worst samples at slow, about 0.95
degrees in each of samples 16 and 13, and their input pairs give most of it (+0.82 and -0.53
degrees, against +0.17 and -0.39 for the load resistors and less than 0.05 for the tails). A
larger input pair was tried and taken back because it made the lead drift in the iq testbench
(see the failure note on the larger buffer input pair). The lag resistors were widened for their
0.29 degrees in sample 16; that change keeps every instance, so the samples keep their draws, and
sample 1 at slow moved by 0.09 degrees with it. In the CI run of commit edfe926, which has the
wider lag resistors, the worst errors were 1.42 degrees at tt (sample 13), 1.44 at slow (sample 20)
and 1.85 at fast (sample 13), 20 samples each on the schematic.
