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
both halves contains the four mirror devices in the middle and the 24 bank units of the two cores
interleaved on either side, with a dummy at each end. The bank switches sit above the array.

The right side of the array holds the pattern below, counted from the mirror outward, and the
left side holds the same gates with I and Q swapped. Each bank is therefore the mirror image of
the other.

========  =======  ==========  ==========
Position  Gate     Right side  Left side
========  =======  ==========  ==========
1         g0       I           Q
2         vbp      Q           I
3         vbp      I           Q
4         vbp      Q           I
5         g2       I           Q
6         vbp      Q           I
7         g2       Q           I
8         vbp      I           Q
9         g1       Q           I
10        g2       Q           I
11        g1       I           Q
12        g2       I           Q
========  =======  ==========  ==========

The bank drains run on three Metal2 tracks below the array, each strapped on Metal3. The mirror
drains land on the upper track over the mirror. On each side the units of the core below that side
drain into the lower track and the units of the other core into the middle one, and the two
tracks swap levels at the centre line (vtopi on Metal3, vtopq on Metal4 beside it). The Metal4
crossing lies close under the vdd strap, so a 7.2 um Metal4 plate on the vtopi track beside it
gives both top nodes the same load. The plate's length was trimmed on the extracted netlist. Seven
Metal3 columns a side take each bank's current from its lower track down to the PMOS pair sources.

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
bank units interleaved about the mirror,    both banks sit on one centroid with the mirror
each side the other's mirror image with     at ICUR 1 (within 6.3 um at other codes), so a
I and Q swapped                             linear gradient moves both core currents alike
vdd pinned at both ends of the Metal5       the drop along the strap is symmetric about the
strap                                       centre and reaches both banks alike
bank drain tracks swap levels at the        the two top nodes have the same neighbours and
centre line, with a balancing plate         the same load (190.23 and 190.24 fF of wiring)
coupling wires of one length (110.5 um),    equal lag and equal load on the four coupling
one layer stack, each between vss shields   gates
crossover drawn in both cores at the        only two Via2 cuts differ between I and Q, so the
coupling drain tracks                       crossed gates of the Q core add no wiring of their own
vss shield beside the coupling drain        the two drain tracks, which swap nets between the
tracks                                      cores, load their tanks alike
==========================================  =====================================================

Every tank trunk and every coupling leg spans the whole channel on Metal3, whichever track it
lands on, so the I and Q wires cross the same tracks. The coupling drain tracks swap nets between
the cores, so op and on are loaded differently within a core (104.3 and 110.6 fF on ip0 and in0,
102.5 and 112.6 fF on qp0 and qn0). The differential load of the two tanks is what sets their
frequencies, and it agrees within 0.02 fF: the series combination of the node loads plus the
25.6 fF between the nodes gives 79.31 fF for I and 79.29 fF for Q. Tank nodes of different cores
couple by about 0.15 fF. These figures, and the top-node loads in the table, were summed from the
wiring capacitors of the netlist extracted by ``signoff run signoff/qvco_core.toml -j 3`` (the run
of the sign-off table below).

Wells, ties and supplies
------------------------

Each PMOS cross pair has its own n-well tied to its common-mode net through ntap rows, 3.0 um
apart from the banks' n-well at VDD. A ptap row runs between the two NMOS rows of each half, so
every N+ area lies within about 12 um of a substrate tie (LU.b asks for 20 um). The tank nodes
leave the core on 2 um TopMetal1 lines to its left and right edges, toward the inductor ports.

Every dummy has its drain, gate and source on the net of the well or substrate that it sits in.

=====================================  ==============================  ============================
Dummies                                Body                            Terminals
=====================================  ==============================  ============================
PMOS cross pair, one at each row end   the pair's n-well (xcorei_cm,   the same net, through the
                                       xcoreq_cm)                      well's ntap row
NMOS cross and coupling pairs, one at  substrate                       vss rail
each row end
bank array, one at each end            banks' n-well                   vdd rail
=====================================  ==============================  ============================

A dummy at vdd inside a pair's well would forward-bias its p+ by the difference between vdd and
the tank common mode. LVS drops dummies whose drain, gate and source share one net, so it never
compares their bulk, and the check is made on the extracted netlist instead. The command
``awk '/sg13_lv_(n|p)mos/ && $2==$3 && $3==$4 && $5!=$2' build/signoff/qvco_core/netlists/qvco_core.spice``
prints every such device whose bulk differs, and it printed nothing after the sign-off run below.

The Metal5 vdd strap is 12 um wide for the worst 5.9 mA (two cores at 2.5 mA and the mirror
unit's 0.9 mA), which is 0.5 mA/um against the 2 mA/um of Metal2 to Metal5 in the SG13G2 process
specification (section 2.15, Maximum Current Densities, 105 C) if the whole current enters at one
end. The vdd port is pinned at both ends of the strap, so each end normally carries half of it.
Half of each bank's current, up to 1.25 mA, crosses the centre line on its drain track, which is
1.2 um of Metal2 and 1.2 um of Metal3 (0.52 mA/um), and then the crossing, at least 2.1 um wide
(0.6 mA/um), with eight Via3 cuts at each end (0.16 mA a cut against 0.4 mA). The Metal2 rails are tapped at
most 12 um apart through four 0.4 mA cuts a level, and vss enters the TopMetal1 spine through nine
TopVia1 cuts.

Supply balance of the banks
---------------------------

The extraction is capacitance only, so a drop along the vdd strap never reaches the simulation.
The supply that each bank sees was therefore computed from the drawn metal with a resistor model
of the strap, its tap stacks and the bank rail (``benches/bank_supply_drop.py``, outside CI).

=====================================  ==========================================================
Model input                            Value
=====================================  ==========================================================
Metal2 and Metal5 sheet resistance     88 mohm/sq, typical (SG13G2 process specification,
                                       section 2.13, Resistances, Line Width Deltas, Temperature
                                       Coefficients)
Via2 to Via4                           9 ohm a cut, typical (same, section 2.14, Contact & Via
                                       Resistances), four cuts a level in each tap stack
vdd strap                              Metal5, 12 um wide from x = -81 to 81 um, pins at +-78 um
bank rail                              Metal2, 1.2 um wide, 16 tap stacks to the strap
bank currents at tt                    ICUR 1 (the BAND 0 code): five fixed units and one ICUR
                                       unit a bank at 0.15 mA, 0.9 mA a bank, mirror 0.9 mA
=====================================  ==========================================================

Each unit draws its current through its four source strips, and the figure is the mean rail
voltage over a bank's source strips. The Metal1 of the tap row under the rail is left out, which
makes every drop read high.

=====================================  ===============  ===============  ====================
Feed                                   I bank           Q bank           I minus Q supply
=====================================  ===============  ===============  ====================
both vdd pins                          1.591 mV low     1.591 mV low     0.00 uV
right pin only                         2.319 mV low     2.314 mV low     -4.7 uV
=====================================  ===============  ===============  ====================

With both pins at one potential the two banks see the same supply, because each bank is the
other's mirror image on a strap that is symmetric about the centre. If the supply reached the
strap at one end only, the banks would differ by 4.7 uV at ICUR 1 and by at most 50 uV over all
eight codes (ICUR 4).

The I/Q error that a supply difference adds was measured on the schematic macro with the iq
testbench at tt with no mismatch (the iq_nominal bench of ``signoff/qvco.toml`` at commit 2968130,
gear steps of 5 ps), run by
``signoff sim signoff/qvco.toml iq_nominal --corner tt --schematic --out build/signoff/layout_sens``.
``benches/bank_supply_step.py`` (outside CI) then reran a copy of that run with the bank units of
one core fed from vdd through a source of -1 mV, on their sources and n-well alike.

=====================================  ====================
Run (schematic, tt, no mismatch)       I-to-Q lead
=====================================  ====================
both banks at vdd                      90.003 deg
I bank 1 mV low                        90.930 deg
Q bank 1 mV low                        89.070 deg
=====================================  ====================

The lead therefore moves by 0.93 deg per mV of difference between the banks. The drawn straps add
no I/Q error with both pins fed, 0.004 deg with one pin at ICUR 1, and at most 0.05 deg with one
pin at any code. The copies were made by ``python3 benches/bank_supply_step.py
build/signoff/layout_sens/spec/iq_nominal/tt --core i --step-mv -1 --out
build/signoff/layout_sens_step/i_low`` and the same with ``--core q``, and each rerun took about
4 CPU minutes.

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
vdd                Metal5        both ends of the supply strap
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
iq_systematic row of ``signoff/qvco.toml`` reads the I/Q error of the whole macro at BAND 0 with no
mismatch at every corner, so the layout's own asymmetry is seen apart from the 20-sample row.

``signoff run signoff/qvco_core.toml -j 3`` on the layout described here (the tree of commit
216c79d) gave SIGNOFF PASS. All figures below are from that run, on the extracted layout. The CI
run of commit 6a02938 gave SIGNOFF PASS with the same figures.

=====================================  ==========================  ======================
Item                                   Result                      Limit
=====================================  ==========================  ======================
DRC, kit deck                          no violation
LVS                                    match, 147 devices
core_lead (tt, slow, fast)             90.043, 90.075, 90.028 deg  80 to 100 deg
lu_b                                   11.801 um                   at most 20 um
wide-line spacing, Metal1 to TopMetal2 no violation on any layer   none
planted faults                         3 of 3 caught
cell area                              18562 um2
=====================================  ==========================  ======================

The whole macro with this extracted core was run with the iq testbench at no mismatch (the
iq_nominal bench of ``signoff/qvco.toml`` at commit 46fa92d, which judges the worse of the rising
and falling edges) by ``signoff sim signoff/qvco.toml iq_nominal --corner tt,slow,fast -j 3``, once
with this layout and once with the earlier one (I bank units left of the mirror, Q units right,
vdd pinned at one end).

=====================================  ==========================  ==========================
I/Q error, no mismatch                 this layout                 earlier layout
=====================================  ==========================  ==========================
tt, slow, fast                         0.034, 0.068, 0.024 deg     0.034, 0.068, 0.023 deg
=====================================  ==========================  ==========================

The extraction holds no supply drop, so these runs show that the new bank array and drain
wiring add no systematic error of their own. The 20-sample mismatch row was not rerun on this
layout.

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
