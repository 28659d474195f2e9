Varactor gate bias level
========================

The centre of the large-signal C(V) sits where the gate bias minus the threshold at the
source voltage equals VTUNE. With the gates biased from vdd, the centre moved from about
0.5 V at the slow corner to above 0.8 V at the fast corner, so the fast corner lost a
large part of its tuning range. A single diode on a vdd divider was no better, because
the divider and the diode current both rise with vdd and the gates reached 1.16 V at the
fast corner.

Two stacked diodes fed from vdd through rhigh now hold the gates at 1.03, 1.06 and 1.10 V
at slow, tt and fast, with a current of 1.3 to 10.7 uA. The VAR 4 slope stays between 317
and 339 fF/V at the three corners.
