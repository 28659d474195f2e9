I/Q error from the varactor gate bias offset
============================================

The iq testbench missed the specification's 3 degree limit at the slow corner (3.62 degrees for
sample 16, 2.97 for sample 13, 20 samples, schematic) after the varactor gate bias had been taken
from IREF through a filter and a PMOS follower in each varactor bank.

Each bank had its own generator, so the offset between the two generators (the IREF copy, its
rppd, the follower and its current source) set the I tank's gates a few millivolts away from the
Q tank's. At about 420 MHz/V of gate sensitivity that is a tank frequency difference of a few MHz,
which the coupling turns into an I/Q error. With the draws of every other device held, the
generators alone moved sample 16 by 2.05 of its 3.55 degrees at slow.

The two banks' gate bias lines are now one net in the macro, with both followers on it. The line
carries half the noise power of one generator, common to both tanks, so the gates' FM term stays
about where it was. The two worst samples at slow fell to 1.58 and 1.41 degrees with the lines
joined by a 0 V source in a copy of their run folders, before the change was made in the circuit.

Because either generator can hold the joined line, a dead follower would no longer show as an I/Q
error. core_op therefore prints each follower's share of the line current and the response of the
Q bank's gates to a small step of the I bank's level, as rows gate_line_share and gate_line_join.
