Layout of qvco_core
===================

The drawn core holds both cores with their PMOS and NMOS cross-coupled pairs, the NMOS coupling
pairs and their lag resistors, the two PMOS current banks with the mirror unit, and the three bank
switches. The inductors, band banks, varactor banks, buffers and bias block stay outside and are
simulated from their schematics. ``layout/qvco_core.py`` draws the cell with the kit's PCells
through klayout.db and writes ``build/gds/qvco_core.gds`` when CI runs (``make layout``). No GDS is
committed.

.. image:: qvco_core_layout.png

Floor plan
----------

The Q core is drawn right of the centre line and the I core is its mirror image. From the bottom
up each half contains the lag resistors, a shielded Metal4 channel that carries the tank nodes to
the other core, the NMOS coupling pair, a ptap row with the vss rail, the NMOS cross pair, the
PMOS cross pair in its own n-well, and the common-mode resistors beside it. One PMOS array above
both halves contains the 12 bank units of each core, with the four mirror devices in the middle,
and the bank switches sit above the array.

Matching for quadrature
-----------------------

==========================================  =====================================================
Measure                                     What it protects
==========================================  =====================================================
I and Q halves mirrored about the centre    equal tank loads and equal coupling strength both
                                            ways, so neither tank is detuned against the other
ABBA pair rows (4 groups) with a dummy at   each side of a pair on one centroid against
each end                                    gradients, with the end devices seeing inner
                                            neighbours
one bank array, mirror unit in the middle,  the two core currents and the mirror move together
dummies at the ends                         under a gradient
coupling wires of one length (110.5 um),    equal lag and equal load on the four coupling
one layer stack, each between vss shields   gates
crossover drawn in both cores at the        only two Via2 cuts differ between I and Q, so the
coupling drain tracks                       crossed gates of the Q core add no wiring of their own
vss shield beside the coupling drain        the two drain tracks, which swap nets between the
tracks                                      cores, load their tanks alike
==========================================  =====================================================

Every tank trunk and every coupling leg spans the whole channel on Metal3, whichever track it
lands on, so the I and Q wires cross the same tracks. The coupling drain tracks swap nets between
the cores, so op and on are loaded differently within a core (104.4 and 110.7 fF on ip0 and in0,
102.5 and 112.7 fF on qp0 and qn0). The differential load of the two tanks is what sets their
frequencies, and it agrees within 0.02 fF: the series combination of the node loads plus the
25.6 fF between the nodes gives 79.34 fF for I and 79.32 fF for Q. Tank nodes of different cores
couple by about 0.15 fF. These figures were summed from the wiring capacitors of the netlist that
``signoff run signoff/qvco_core.toml --only drc,lvs,pex`` extracted.

Wells, ties and supplies
------------------------

Each PMOS cross pair has its own n-well tied to its common-mode net through ntap rows, 2.5 um
apart from the banks' n-well at VDD. A ptap row runs between the two NMOS rows of each half, so
every N+ area lies within about 12 um of a substrate tie (LU.b asks for 20 um). The tank nodes
leave the core on 2 um TopMetal1 lines to its left and right edges, toward the inductor ports.

The Metal5 supply straps are 12 um wide for the worst 5.9 mA (two cores at 2.5 mA and the mirror
unit's 0.9 mA), which is 0.5 mA/um against the 2 mA/um of Metal2 to Metal5 in the SG13G2 process
specification (maximum current densities, 105 C). The Metal2 rails are tapped at most 12 um apart
through four 0.4 mA cuts a level, and vss enters the TopMetal1 spine through nine TopVia1 cuts.

Ports
-----

Every port of the subcircuit is labelled on its metal's pin purpose in the top cell.

=================  ============  ==================================
Port               Layer         Place
=================  ============  ==================================
ip0, in0           TopMetal1     left edge
qp0, qn0           TopMetal1     right edge
vbp, vmir          Metal2        bank array gate and drain tracks
icur0 to icur2     Metal2        bank switch gate tracks
vdd                Metal5        supply strap
vss                TopMetal1     centre spine
=================  ============  ==================================

Sign-off of the drawn core
--------------------------

``signoff/qvco_core.toml`` (kind analog) runs the kit's DRC deck, LVS by Magic and netgen, the
capacitance extraction, and the rows of the core alone. ``signoff/qvco.toml`` gives qvco_core its
layout, so every whole-macro bench simulates the extracted core. The estimated wire loads in
``circuit/qvco.spice`` stand for wiring between the cells, outside the drawn core, and stay.

The core_tank testbench runs the core with two lumped tanks (the project's inductor model and
kit MIM capacitors), starts it in the wrong mode and prints the I-to-Q lead after 120 ns. The
iq_systematic row runs the whole-macro iq testbench with no mismatch at every corner, so the
layout's own asymmetry is seen apart from the 20-sample row.

In the CI run of commit 40837ab (``bash .ci/run`` on a clean clone), ``signoff run
signoff/qvco_core.toml`` gave SIGNOFF PASS. All figures below are from the extracted layout.

=====================================  ==========================  ======================
Item                                   Result                      Limit
=====================================  ==========================  ======================
DRC, kit deck                          no violation
LVS                                    match, 147 devices
core_lead (tt, slow, fast)             90.044, 90.077, 90.028 deg  80 to 100 deg
lu_b                                   11.801 um                   at most 20 um
wide-line spacing, Metal1 to TopMetal2 no violation on any layer   none
planted faults                         3 of 3 caught
cell area                              18058 um2
=====================================  ==========================  ======================

In the same run the whole macro with the extracted core read a systematic I/Q error (no
mismatch, iq_systematic) of 0.034 deg at tt, 0.052 deg at slow and 0.023 deg at fast, beside a
worst of 1.74, 2.02 and 1.86 deg over the 20 mismatch samples of each corner.

The device-level rows of ``signoff/qvco_devices.toml`` (coupling ratio, bank and well currents)
read device quantities that the extraction renumbers, so they stay on the schematic core.

Own rule scripts
----------------

``layout/rule_lub.py`` prints the largest distance from N+ outside an n-well to the nearest
substrate tie (``lub_max_um``). It derives N+, the ties and the p-well as the kit's deck does, and
grows the ties by a 256-sided disc, so the figure can only read high, by about 2 nm at 20 um.
``layout/rule_wide.py`` prints the count of wide-line spacing violations on Metal1 to Metal5 and
TopMetal2. Both check first that the top cell labels every port of the netlist that signoff
simulates, so a stale GDS fails. ``tests/test_layout_rules.py`` builds small layouts with each
rule just met and just missed, in both orders, and a missing or unreadable GDS.

On small test layouts the kit's deck missed two cases that these scripts catch. Its wide-line
rules check all metal against the wide part of a shape, so a gap between two wide lines or a
notch inside one wide shape can go unflagged (three gaps of 0.20 to 0.21 um gave one marker).
Its LU.b rule flags only N+ shapes that miss the grown ties entirely, so an N+ strip reaching
39 um from its tie passed.

Planted faults
--------------

==========================  ====================================================  ============
Fault                       Slip                                                  Caught by
==========================  ====================================================  ============
coupling_direct             the Q core's coupling pair wired direct, in the       core_lead
                            schematic and alike in the layout
coupling_wrong_core         the crossing put on the I core's pair, in both        core_lead
layout_gate_wrong_tank      each core's second lag resistor landed on the other   LVS
                            core's op node instead of its on node
==========================  ====================================================  ============

Extraction limits
-----------------

Magic extracts each resistor body (the eight rppd and rhigh devices) as a node of its own, which
signoff ties off through 1e15 ohm. About 1.3 fF of body capacitance to vss per resistor is then
left on a floating node instead of on the resistor's ends. Against the 50 fF or more on each
coupling gate this is under 3 %, and it stands in ``signoff/pending``.
