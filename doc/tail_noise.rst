Bank noise near the carrier's harmonics
=======================================

Each core is fed by its current bank at its top node (vtopi and vtopq), the sources of the PMOS
cross-coupled pair. At the DC operating point the bank's noise current splits equally between the
two halves of the pair and does not reach the tank differentially, so the phase-noise estimate
counts it only as the low-frequency FM term top. While the core oscillates, the pair switches and
mixes the top node's noise near 2f0 (and near f0 and 3f0) down to the carrier's sidebands (A. Rael
and A. A. Abidi, "Physical Processes of Phase Noise in Differential LC Oscillators", section on
tail current noise). This path was estimated once, outside CI, on the macro with the extracted
core. No circuit change follows from it.

Method
------

The testbench benches/tail_isf.py uses the phase-noise estimator's charge injection with the
sources moved from the tanks to the top nodes. From a saved run with no injection, 10 fC is
injected into one top node at 16 phases over one period, four pulses a run. Every run must track
the saved run before its first pulse, as in the pnoise testbench. The phase shift of each pulse is
read across the tank of the same core (ip0 to in0 for vtopi, qp0 to qn0 for vtopq), and the
injection phase x is taken from that tank's rising zero crossing. The sensitivity is fitted by
least squares as::

    Gamma(x) = c0 + sum over n = 1 to 3 of c_n cos(n x + theta_n)    (rad/C)

so c0 is the mean and c1 to c3 are amplitudes. The top node's noise current density S_i(f) is the
input-referred noise of a current source into the node, from .noise at the DC operating point at
n f0 - 1 MHz and n f0 + 1 MHz for n = 1, 2 and 3. That operating point is not the oscillating one.
The path's phase noise at the offset df = 1 MHz, with dw = 2 pi df, is::

    L(df) = sum over both top nodes and n = 1 to 3 of
            c_n^2 (S_i(n f0 - df) + S_i(n f0 + df)) / (8 dw^2)

Each sideband of the noise at n f0 lands on the carrier's sideband at df. With one white density
at every harmonic, this sum plus c0^2 S_i / (2 dw^2) gives back the estimator's tank term
Gamma_rms^2 S_i / (2 dw^2) (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in
Electrical Oscillators", sections on the impulse sensitivity function and on white noise sources).
The c0 part is left out here because noise near DC at the top nodes is the FM term top of the
estimate. The two top nodes are summed in power.

A top-node pulse moves the tank amplitude and common mode, and the phase settles over about 20
cycles. Each pulse therefore gets 24 cycles to settle before its 8-cycle measuring window, where
the pnoise testbench uses 8 and 8.

Run
---

The run tail_isf was made with::

    signoff sim benches/tail_isf.toml tail_isf --out build/signoff/tail_isf -j 2

in a clean clone of commit 46fa92d, whose layout script, circuit and pnoise testbench are those of
the CI run of commit 40837ab. The layout changes of commit 216c79d (the pair dummies' wells, the
interleaved bank units and the plate that balances the top nodes' load) are not in it. Its folder
is kept as build/signoff/tail_isf.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Corner
     - slow (ss, 1.08 V, wcs resistors, capacitors and HBTs, IREF scale 0.9) at 105 C
   * - Netlist
     - qvco_core extracted from its layout (capacitance only), the other blocks as schematics
   * - Codes
     - BAND 6, ICUR 2 (from the ICUR table), VAR 4
   * - VTUNE
     - 0.561 V, from the same search as the pnoise testbench's
   * - Carrier
     - 2.4477 GHz
   * - Step and charge
     - 4 ps, 10 fC at 16 phases for each top node
   * - Tracking before the first pulse
     - 0 degrees and 0 %
   * - CPU time
     - 3057 s of ngspice (search included), two runs at a time, 29.5 min wall

Results
-------

.. list-table:: Impulse sensitivity of the top nodes (rad/C)
   :header-rows: 1

   * - Node
     - c0
     - c1
     - c2
     - c3
     - Fit residual (rms)
   * - vtopi
     - -3.254e11
     - 1.67e9
     - 1.193e11
     - 7.7e7
     - 1.08e10
   * - vtopq
     - -3.252e11
     - 1.34e9
     - 1.195e11
     - 1.2e8
     - 1.07e10

The sensitivity repeats every half period, as a node at the common point of the switching pair
should, so c1 and c3 are small. The largest shift was 4.3 mrad, and the spread of the edges
inside a measuring window was at most 0.05 mrad.

.. list-table:: Noise current into each top node at the DC operating point (pA/sqrt(Hz))
   :header-rows: 1

   * - Node
     - f0 +/- 1 MHz
     - 2f0 +/- 1 MHz
     - 3f0 +/- 1 MHz
   * - vtopi
     - 20.49
     - 20.70
     - 21.36
   * - vtopq
     - 20.49
     - 20.70
     - 21.36

The two sidebands of each harmonic agree to four digits.

.. list-table:: Phase noise at 1 MHz (dBc/Hz)
   :header-rows: 1

   * - Term
     - L(1 MHz)
   * - vtopi, harmonics 1 to 3
     - -134.13
   * - vtopq, harmonics 1 to 3
     - -134.12
   * - Both top nodes (this path)
     - -131.11
   * - Whole estimate, CI run of commit 40837ab
     - -106.54

The path lies 24.6 dB under the whole estimate and would add 0.015 dB to it. Almost all of it
comes from c2 and the noise near 2f0. This is an estimate from the extracted core with the other
blocks as schematics, not a measurement of the oscillating circuit's noise.

A first run with the pnoise testbench's 8 cycles to settle stopped on the estimator's scatter
check, because the spread of the edge shifts inside the windows reached 0.77 mrad, against
shifts of up to 5.2 mrad. Its record, combined without that check, gives c0 = -3.41e11 rad/C,
c2 = 1.19e11 rad/C and -131.17 dBc/Hz. It is kept as build/signoff/tail_isf_settle8 and took
about 2230 s of CPU in all.

What was not done
-----------------

* The densities come from the DC operating point. The oscillating circuit's noise at the top nodes
  is cyclostationary, and its bank devices sit at other bias points for part of each cycle.
* Harmonics above the third were not fitted. The fit residual, 9 % of c2, shows that some remain,
  and the noise near 4f0 and above is not counted.
* The two top nodes are summed as uncorrelated, although both banks share VBP, whose noise is in
  each node's density.
* After the measuring window the phase still drifts by about 0.01 mrad a cycle, 30 to 38 cycles
  after the first pulse of a run, which points to a slower path (the tank common mode reaching the
  varactor gates, for example). Its share at 1 MHz was not measured.
* One corner, one band and one VTUNE were run, with no mismatch. The path has no row in the
  sign-off configuration and is not run in CI.
