Band bank off-state Q at the fast corner
========================================

The switch nodes of an off unit are parked at vdd through rhigh resistors, and these
resistors load the node that the off switch leaves floating. With 0.5 um by 40 um
resistors the capbank testbench gave an off-state Q of 20 at BAND 0 at the fast corner
(res bcs), which would cost the BAND 0 tank several percent of its Q.

The resistors are now 0.5 um by 80 um. BAND 0 has a Q of 43 at the fast corner and
65 at tt, and the off state grows by about 10 fF over the whole bank.
