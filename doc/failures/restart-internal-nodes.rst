Restart loses the PSP internal gate node
========================================

Symptom
-------

The uic restart of an NMOS cross-coupled LC oscillator built from the kit's
``sg13_lv_nmos`` (PSP 103 through OSDI, tt, W = 20 um, L = 0.5 um, 10 fingers,
3 mA tail) did not track the saved run. Over 20 cycles the phase error was
0.39 degrees and the amplitude error 1.17 %, against limits of 0.1 degrees and
0.1 %. Every node voltage that .ic reaches and both inductor currents had been
restored. The same restart of the ideal RLC tank tracks within 0.0003 degrees.

Cause
-----

Each PSP instance adds internal nodes to the saved vectors
(``n.xm1.nsg13_lv_nmos#gp``, ``#si`` and ``#noi``). The gate node ``#gp``
sits behind the model's gate resistance, even with ``rfmode = 0``. It follows
the external gate within a millivolt and holds the gate charge. ngspice
creates these nodes only when the devices are set up, so ``.ic`` cannot reach
them (``IC on non-existent node ... ignored``). With ``uic`` they start at 0 V,
and the first time step moves the gate charge out of the tank: the tank node
fell from 1.19 V to 0.58 V within 20 fs of the restart.

Fix
---

The estimator lists every internal node that it could not restore, and the
tracking check fails the run with that list in its message, so no ISF is taken
on a re-settling oscillator.

``tools/pnoise.py --restart snapshot`` restores the state with ngspice's
``snsave`` and ``snload`` instead, which keep every node, internal ones
included, and every device state. The injection runs change only the pulse of
their own current source before ``resume``. On the same kit oscillator this
restart tracks exactly and the estimate completes. On the ideal RLC tank the
two restart modes agree within 0.01 dB (pytest cases ``test_kit_devices`` and
``test_snapshot_restart_agrees_with_uic_restart``).

ngspice documents that snapshots do not work with XSPICE devices or with
polynomial sources. A circuit that holds either must use the uic restart and
pass its tracking check.
