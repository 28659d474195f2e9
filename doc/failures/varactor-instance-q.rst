Varactor Q under the RF model
=============================

The kit's MOS models run quasi-static unless rfmode=1 is set, and the varbank testbench
then reports a bank Q near 190 at VAR 4 and 0.6 V. With rfmode=1 the kit adds gate,
bulk and junction resistances for each instance. A 54-finger varactor then showed a Q
of about 6 at 2.45 GHz, whatever its bias.

Each 54 um varactor side is now nine 3-finger instances. Under rfmode=1 this gives a
bank Q of 36 at VAR 4 and 0.6 V at tt, and the C at 1.0 V rises from 262 to 287 fF. With
the default model the split costs about 22 fF at 1.0 V against a single device. The
netlist keeps the kit's default model, so the RF figures are not part of the testbench.
