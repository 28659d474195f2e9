Integration method and time step
================================

The whole-macro testbenches use ngspice's trapezoidal integration. Benches whose figures are
frequencies take 4 ps steps (cover) and 5 ps steps (pushing, which reads below 2.5 GHz), and the others (osc, iq, swing, startup, stress,
load_isolation, headroom and the core's core_tank) take 10 ps steps, because their figures are
angles, amplitudes, times and voltages that the coarser step leaves unchanged.

A numerical integrator lowers the frequency of an LC oscillation by an amount that grows with the
square of the step. A frequency is taken as converged when a run at half the step reads within
0.05 % of it.

Convergence runs
----------------

The runs below are the iq testbench's circuit at tt (BAND 0, VAR 4, 0.6 V, no mismatch) with the
extracted core, 65 ns each, one thread each, with the KLU solver. The benches keep ngspice's
default Sparse 1.3 solver, which read the same figures and took 240 s against KLU's 242 s at gear
5 ps. The frequency and the lead are read by tools/waveform.py over the last ten cycles.

.. list-table::
   :header-rows: 1

   * - Method and step
     - Frequency (GHz)
     - Against the run at half the step
     - Lead (deg)
     - CPU time (s)
   * - gear, 10 ps
     - 2.69931
     - -0.55 %
     - 90.0088
     - 174
   * - gear, 5 ps
     - 2.71422
     - -0.17 %
     - 90.0338
     - 242
   * - gear, 2.5 ps
     - 2.71884
     -
     - 90.0346
     - 444
   * - trapezoidal, 10 ps
     - 2.71392
     - -0.18 %
     - 90.0347
     - 141
   * - trapezoidal, 5 ps
     - 2.71879
     - -0.045 %
     - 90.0342
     - 251
   * - trapezoidal, 2.5 ps
     - 2.72002
     -
     - 90.0341
     - 499

The gear steps of 5 ps that the benches used before read the frequency 0.17 % below a run at
2.5 ps, so they were not converged. Trapezoidal steps of 5 ps read within 0.045 % of 2.5 ps at
2.72 GHz, and the difference grows with the square of the frequency. At the highest frequency that
cover reads (BAND 0 at 1.0 V at slow) 5 ps read 2.85999 GHz against 2.86144 GHz at 2.5 ps,
0.051 % apart, so cover steps at 4 ps, where the square law gives about 0.033 % (not run). pushing reads
below 2.5 GHz, where the same law gives under 0.04 % at 5 ps. Trapezoidal steps of 10 ps read the frequency
0.18 % low but the lead within 0.001 deg of 2.5 ps, so the benches at 10 ps print no frequency.

The I/Q error of mismatch samples was compared at the corners where it is largest, with the same
seeds (iq testbench, 65 ns):

.. list-table::
   :header-rows: 1

   * - Corner and seed
     - Gear, 5 ps (deg)
     - Trapezoidal, 10 ps (deg)
     - CPU time (s), gear and trapezoidal
   * - slow, seed 16
     - 2.0179
     - 2.0202
     - 256 and 147
   * - fast, seed 13
     - 1.2848
     - 1.2868
     - 276 and 164

The errors are the worse of the rising-edge and falling-edge readings. A trapezoidal step of
20 ps at slow, seed 16, read 2.27 deg and its two windows differed by 0.14 deg, so 10 ps is the
coarsest step used.

Shorter gate presets were tried on the iq testbench at slow, seed 16 (trapezoidal, 10 ps). A
preset from 2 to 16 ns with a 45 ns run read 2.115 deg, from 2 to 20 ns with 50 ns read 2.071 deg,
from 4 to 26 ns with 52 ns read 2.019 deg with 0.041 deg between its windows, and from 6 to 30 ns
with 56 ns read 2.012 deg with 0.037 deg between its windows, against 2.020 deg and 0.005 deg for
the preset from 10 to 35 ns with 65 ns. The shorter runs leave the early window too close to the
preset's release for the 0.05 deg window rule, so the frequency testbenches keep the preset from
10 to 35 ns. The lead of the fundamentals at slow, seed 16, approaches its final value with a time
constant near 7.5 ns from about 18 ns on, which is the quadrature lock itself, so the settling
time is set by the core and not by the preset.

Two more attempts at a cheaper iq run, at slow, seed 16, with 65 ns runs: trapezoidal steps of
12.5 ps read 2.031 deg in 129 s and 15 ps read 2.031 deg in 127 s, against 2.020 deg in 147 s at
10 ps, so they save little for a 0.011 deg shift. A start drive of 0.5 mA instead of 2 mA read
1.999 deg, with the fundamentals still moving 0.0015 deg every 2 ns at 60 ns and 0.018 deg between
the windows, so it settles no sooner.

These runs were made outside CI on copies of `signoff sim` run folders, with the method, step and
seed edited in the copy, before the core's dummy and bank repairs; they compare integration
settings, not the final design.

The phase-noise bench steps at 8 ps with trapezoidal integration, which has about the error of gear
at 4 ps. At slow, 105 C (extracted core before the repairs) the estimate read -106.53 dBc/Hz against
-106.54 dBc/Hz with gear at 4 ps in the CI run of commit 40837ab, each term within 0.04 dB, in
893 s of wall time on three jobs (1931 s of ngspice CPU) against 1815 s.
