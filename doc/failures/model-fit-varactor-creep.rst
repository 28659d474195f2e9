Varactor fit read before the capacitance settled
================================================

Symptom
-------

The model bench stopped at the slow corner in the fit at 0 C, 1.08 V: the varactor bank's
capacitance at VAR 7 and 0.5 V moved 0.184 % between the two halves of its reading window, over the
fit's 0.1 % limit. The same fit had passed at tt.

Cause
-----

The bank was read from 7.7 to 11 ns, after the gate hold let go at 7 ns. In the steep part of the
C(V) curve the capacitance keeps creeping for several nanoseconds after the release. At that point
(slow, 0 C, 1.08 V, VAR 7, 0.5 V) it read 415.3 fF with 0.19 % between the halves, 416.0 fF with the
hold kept to 8 ns and the reading to 14 ns, and 416.5 fF with 0.03 % when the reading waited until
16 ns after the same 5 ns hold (single runs of the fit's varactor deck, schematic varbank).

Fix
---

The varactor runs now end at 16 ns, and the reading covers the last eight cycles before that. The
hold is unchanged. Each varactor point costs about 1 s more of ngspice CPU.

The same fit also stopped at the fast corner on a "singular matrix" warning at one operating point,
which ngspice then solved by gmin stepping before the transient ran. A singular-matrix warning that
is followed by "Dynamic gmin stepping completed" is no longer taken as a failure. Every other
warning or error still stops the fit.
