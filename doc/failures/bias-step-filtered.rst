Bias bench stopped on its IREF step
===================================

On a fresh clone, ``make blocks`` stopped at the bias testbench at every corner: the measure of the
step response's settling found no crossing, and signoff voids a run whose figures rest on a failed
measure. The testbench stepped IREF by 10 % at 32 ns and read VBP's settling within the next
20 ns. Since the sink and cascode gate filters went in (a corner near 16 kHz), VBP follows an IREF
step over tens of microseconds, and the step moved it by 14 uV within the run, under its 5.7 mV
ripple. The bias block has no feedback loop whose stability the step could show, and no row reads
the step figures, so CI never ran the testbench and the failure stayed hidden.

The testbench now holds IREF constant and runs 32 ns, and it reads the enable settling, the mirror
accuracy and the currents as before.
