Varactor with its gate on the tank
==================================

An sg13_lv_nmos varactor with its gate on the tank node and its source and drain at
VTUNE was run in the large-signal varbank testbench (0.5 V common mode, 0.4 V per side).
Its capacitance fell by only 32% from 0.2 to 1.0 V, and almost all of the change came
below 0.4 V, because the gate sits at the tank common mode and the channel only inverts
at the low tuning voltages. Because the gate is DC-coupled, the curve also depends
directly on the core's common mode, which moves with the corner.

The gate is now coupled to the tank through a cap_cmim and biased through rhigh from a
level made inside the block, so the tank common mode no longer reaches the varactor.
Moving the tank common mode from 0.4 to 0.6 V leaves the bank's C unchanged at tt, slow
and fast.
