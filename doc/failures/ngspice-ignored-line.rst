ngspice accepts a broken instance line
======================================

Symptom
-------

A circuit with a truncated resistor line (``r9 tp``) ran through the phase-noise
estimator and produced a figure. ngspice exited with status 0.

Cause
-----

ngspice drops an instance line that it cannot read and prints only a warning
(``Warning: 'r9 tp' is not a valid resistor instance line, ignored!``), after
the simulation output. The exit status does not change, so a caller that checks
only the status simulates a different circuit from the one it was given.

Fix
---

``tools/pnoise.py`` reads the whole log of every ngspice run and fails on any
line that reports an error, an abort, a singular matrix, a missing model or
subcircuit, an ignored line or an invalid line. The failing line and the two
lines after it are quoted in the message. The pytest case
``test_cli_garbled_circuit_fails`` covers the truncated line, an unknown
subcircuit and an unknown parameter.
