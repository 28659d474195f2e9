Bank headroom at the slow corner
================================

At ss, 1.08 V, 0 C the characterisation bench gives Vgs_n + Vsg_p = 1.07 V for the core's devices at
0.3 um and the slow current density, with the PMOS n-well on the tank common mode. That leaves
about 0.01 V for the bank at the balanced point, and the operating point bench shows the bank at
0.07 V source-drain with the core at 1.1 mA instead of 1.6 mA. The stack only fits 0.93 V at
lengths of 1 um and above, where the pairs' gate capacitance grows by about ten times and BAND 0
can no longer reach 2.60 GHz.

The core keeps 0.3 um devices. Once oscillating, the top node falls and the bank has more headroom,
and the slow-corner swing and start-up rows are met. The balanced-point headroom stays below the
0.15 V target, and the row bank_headroom lists it.
