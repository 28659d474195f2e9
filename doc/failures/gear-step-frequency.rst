Frequency read 0.17 % low at gear steps of 5 ps
===============================================

The whole-macro testbenches integrated with gear at a 5 ps step. A run at half the step, the
iq testbench's circuit at tt with the extracted core, read 2.71884 GHz against 2.71422 GHz at 5 ps,
so the coverage and pushing figures were 0.17 % low and not converged. Gear's second order damps
and slows an LC oscillation by an amount that grows with the square of the step (about 0.55 % at
10 ps), and the step had been chosen by run time, with no check at half the step.

The frequency testbenches now integrate with trapezoidal steps of 5 ps, which read within 0.045 %
of 2.5 ps. The other whole-macro testbenches take trapezoidal steps of 10 ps and print no
frequency. The runs are in the time step document.
