Bank drain crossing loaded one top node
=======================================

With the I and Q bank units interleaved about the mirror, the two bank drain tracks swap levels at
the centre line, vtopi on a Metal3 block and vtopq on a Metal4 L-shape beside it. The Metal4 lies
close under the Metal5 vdd strap, and the extracted netlist gave vtopq 1.6 fF more to vdd than
vtopi (189.9 against 188.5 fF in all). The tank loads were unchanged, but the systematic I/Q error
of the whole macro with the extracted core (iq testbench, no mismatch) rose from 0.068 to 0.083 deg
at slow against the earlier bank arrangement. A copy of the slow run with 1.6 fF added from vtopi to
vdd (and the small vmir and vss differences made up alike) read 0.068 deg again, so the top nodes
are sensitive to about 0.01 deg per fF of imbalance.

A 7.2 um Metal4 plate on the vtopi track beside the crossing, trimmed on the extracted netlist,
brought the two top nodes to 190.23 and 190.24 fF, and the error to 0.034, 0.068 and 0.024 deg at
tt, slow and fast, against 0.034, 0.068 and 0.023 deg for the earlier arrangement.
