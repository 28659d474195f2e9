Frequency settling
==================

Each varactor gate is coupled to its tank node through a 28 x 28 um cap_cmim and returns to the gate
bias line through 240 um of rhigh (60 um at the gate, 180 um toward the line). When the tank common
mode moves, the gates move with it through the MIMs and then return to the line with the gate time
constant, and the frequency follows them as it follows VTUNE. The time constant is about 1.6 us at
slow, the corner with the highest rhigh resistance.

The tank nodes sit near 0 V while the macro is disabled (7 mV at slow) and near 0.4 V once it runs,
so at enable every gate is pushed about 0.3 V above its line and the frequency starts low. Without
enable, the growth of the oscillation alone lowers the tank common mode and leaves the gates about
60 mV below their line, and the frequency starts high. The gate bias line itself moves by only a few
percent of the gate offset, because the follower's 1.9 k stands against the 16 gate resistors in
parallel.

Settling after enable
---------------------

The datasheet figure is the time from EN's 50 % point until the frequency stays within 0.1 % of its
settled value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Settling to 0.1 %
   * - slow (ss, 1.08 V, 0 C)
     - BAND 15, VTUNE 0.2 V, VAR 4, ICUR 6, EN raised from the disabled state
     - 4.2 us
   * - slow
     - same codes, EN held high and the oscillation started by the bench's kick
     - 2.2 us

The enable figure is computed, not read from one run, because a whole-macro transient of 4.2 us
would cost about 3.5 hours of CPU (about 3 s of CPU per simulated ns in these runs). Three runs give
its parts. The enable run leaves the active gates' mean 302.8 mV above the line at 51 ns, with the
frequency 0.74 % low. The free run shows the gate offset decaying with a time constant of 1.59 us
toward -0.28 mV (an exponential fit from 100 ns to 1.95 us), and the enable run's first 100 ns give
1.49 us. The offset map below puts the 0.1 % point at 21.9 mV above the settled offset. The offset
takes 1.59 us x ln(302.8 / 21.9) = 4.2 us to fall that far (4.0 us with 1.49 us). The second figure
is read from the free run, whose error is 0.116 % at 1.95 us, and extended by its own fit.

A shorter gate time constant needs shorter gate resistors, and their noise on the gates at 1 MHz
rises as the resistance falls, since the resistance is well above 1/(2 pi 1 MHz C). The varbank
testbench at slow, 105 C gives the noise on the active gates' mean below. The time constants of
the other lengths are scaled from the 240 um figure.

.. list-table::
   :header-rows: 1

   * - Gate resistor, total
     - Noise at 1 MHz (nV/sqrt(Hz))
     - Time constant at slow
   * - 61 um
     - 11.3
     - 0.4 us
   * - 120 um
     - 8.4
     - 0.8 us
   * - 240 um (as built)
     - 6.0
     - 1.6 us
   * - 480 um
     - 4.2
     - 3.2 us

Halving the settling time would cost 3 dB on the FM term of phase noise, which is -115 dBc/Hz at
423 MHz/V with 240 um. The 240 um resistors are kept, and the frequency testbenches start the gates
at their settled level instead.

Testbench state
---------------

The frequency testbenches (osc, cover, iq, swing, pushing, stress, headroom) include a gate preset.
Between 10 and 35 ns it pulls each gate to its bias line by the gate's own cycle average, through a
behavioural current of 0.5 mS times the difference, and then lets go. From 37 ns on the preset
carries no current, and every frequency window starts after 44 ns.

The settled state was checked with long runs of the settle testbench at slow, schematic, with the
cover testbench's first case (BAND 15, VTUNE 0.2 V, VAR 4, ICUR 6). The cover testbench now runs that
case at the ICUR code of the ICUR table, so its reading here was taken at ICUR 6 to match.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - cover testbench
     - ``signoff sim signoff/qvco.toml cover --corner slow --at icur1=1``
     - 2.01851 GHz
   * - preset run, 1.5 us
     - ``signoff sim benches/settle.toml settle --corner slow --at icur1=1 --at preset_scale=1 --at run_length=1.5u``
     - 2.01841 to 2.01857 GHz from 50 ns to 1.45 us (mean 2.01852 GHz), gate offset -0.33 to -0.26 mV
   * - free run, 2 us
     - ``signoff sim benches/settle.toml settle --corner slow --at icur1=1``
     - gate offset -63.1 mV at 51 ns and -19.2 mV at 1.95 us, decaying toward -0.28 mV; frequency
       0.44 % and 0.116 % above the preset run
   * - enable run, 200 ns
     - ``signoff sim benches/settle.toml settle --corner slow --at icur1=1 --at enable_step=1 --at run_length=200n``
     - gate offset 302.8 mV at 51 ns and 282.8 mV at 151 ns; frequency 0.74 % below the preset run
   * - offset map, 80 ns each
     - ``signoff sim benches/settle.toml settle --corner slow --at icur1=1 --at preset_scale=1 --at preset_offset=0.01,0.03,0.1,0.3 --at run_length=80n``
     - see the next table

The free run's gates settle to the offset that the preset leaves, so the preset starts them in
their settled state. Over 1.45 us the preset run does not drift beyond the 0.008 % resolution of a
window, against a gate time constant of 1.59 us. The free run's frequency, extended to the settled
offset along its own frequency-offset curve (polynomials of first to third order), lands 0.04 %
below to 0.03 % above the preset run. The cover testbench therefore reads the settled frequency
within 0.04 %, inside the 0.1 % that the frequency benches need.

.. list-table::
   :header-rows: 1

   * - Gate offset from the line (mV)
     - Frequency (GHz)
     - Against the settled frequency
   * - -0.3 (preset run)
     - 2.01852
     - 0
   * - 9.6
     - 2.01757
     - -0.047 %
   * - 29.1
     - 2.01584
     - -0.133 %
   * - 97.4
     - 2.01129
     - -0.358 %
   * - 292.3
     - 2.00374
     - -0.732 %

Frequencies are taken over 25 cycles from every 50 ns. The crossing times are kept to 7 digits, so
beyond 1 us a single window resolves about 0.008 %.

These runs were made with the circuit as it stood before the control switches of the varactor bank
were widened to 8 and 16 um. Those switches sit between VTUNE and the varactors' control nodes, not
in the gate path, and do not change the gate time constant.

What the preset can hide
------------------------

Because the preset sets every gate, a gate whose resistor is open or returns to another net, a gate
resistor of the wrong length, or a line driver too weak for the charge that the gates draw at
start-up would all pass the frequency testbenches within their 50 to 120 ns. These are covered by the
varbank testbench. Its row gate_dc_path steps IREF by 10 % and requires each of the 16 gates to
follow at least 99 % of the line's step, and it prints the line's drop under a 1 uA load. The
planted fault varbank_gate_open leaves the VAR 0 unit's gates without a DC path, and that row reads
-0.0006 against 0.99. The preset cannot hide a wrong line level, the gate resistors' Q or the line's
supply rejection, since it pulls each gate to the line itself and lets go before every measurement.
