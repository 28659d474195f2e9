Design review
=============

The plan was reviewed before design work by working concrete failing cases through it. Each
finding below is kept with its failing case, its severity, the fix that is now in the design (or
the reason there is none), and the test or run that covers it. A second set of cases (Q1 to Q4)
was found later by reading the plan and the specification; nothing was simulated for them before
the runs named here.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A noise start can end with Q leading I, because both phase sequences solve the linear
       model with the same gain.
     - high
     - A series rppd of about 700 ohm at each coupling gate lags the coupling path (tan(phi)
       near 0.8 at 2.45 GHz), so the Q-leads-I mode decays at every corner and in every band.
     - osc starts each run in the wrong mode at BAND 0, 8 and 15 and reports the lead angle
       farthest from +90 degrees (function_tt, function). startup reports the sign of the lead
       after a noise start.
   * - R2
     - At ss, 1.08 V, 0 C the short-channel thresholds of the stack add up to more than the
       supply, so the bank leaves saturation.
     - high
     - Core lengths of 0.3 um, and the PMOS pair's n-well on the tank common mode, which takes
       about 90 mV off its source-gate voltage. Longer devices do meet the stack budget (char
       bench, 0.93 V at 1 um) but their gate capacitance does not fit the BAND 0 tank. The bank
       headroom at the balanced point is still below 0.15 V at slow and is listed.
     - char prints k_n, k_p and the stack against length at every corner. core_op prints the
       bank's source-drain voltage and the core current (row bank_headroom, listed).
   * - R3
     - The thick-oxide varactor changes too little over the tank swing, so BAND 0 misses
       2.60 GHz.
     - high
     - Thin-oxide inversion-mode sg13_lv_nmos varactors, AC-coupled through cap_cmim with their
       gates biased near 1.0 V, and unselected units parked at VDD.
     - varbank prints the large-signal capacitance at 0.2, 0.6 and 1.0 V. cover runs at every
       corner.
   * - R4
     - With the plan's tank range, slow misses 2.60 GHz and fast has no margin at 2.30 GHz.
     - high
     - Tank inductance of 3.8 nH and a 4-bit bank of 35 fF steps, which put BAND 0 at 1.0 V
       near 2.85 GHz and BAND 15 at 0.2 V near 2.06 GHz at typical.
     - cover at tt, slow and fast (coverage_low, coverage_high). The crossing corners are not
       run yet and are listed. With the extracted core (CI run of commit 40837ab) BAND 15 at
       0.2 V reaches 2.043 GHz and BAND 0 at 1.0 V 2.767 GHz at the worst corner.
   * - R5
     - The I/Q budget left out varactor and device mismatch, which dominate.
     - high
     - m of 0.4, core devices at 0.3 um as four instances each, eight varactor units of
       eighteen instances per tank, MIM units as separate instances.
     - iq runs 20 mismatch samples at tt, slow and fast (iq_error), before layout and again
       with the extracted core (worst 2.02 deg at slow in the CI run of commit 40837ab), and
       iq_nominal prints the extracted core's systematic error at every corner (iq_systematic).
   * - R6
     - The model ignores the quadrature frequency offset.
     - high
     - The model's frequency is offset / (2 pi sqrt(L C)), with the offset and the core's
       large-signal capacitance fitted together from a core bench at two tank capacitances at
       each corner and condition (Model parameter fit, section Testbenches).
     - The model bench's whole-macro runs at BAND 0, 8 and 15 and VTUNE 0.2, 0.3, 0.9 and 1.0 V
       (model_agreement): 0.72 % at most in the CI run of commit 93800d5.
   * - R7
     - VBP settles too slowly after EN, and DIBL between a diode and the low-headroom bank
       costs 25 to 35% of the current.
     - high
     - The bias block sinks 4 x IREF through a wide-swing cascode, a start-up kick pulls VBP
       down at EN until a scaled bank unit carries its current, and the mirror unit's drain sits
       one resistor drop (1.25 k) below its gate, near the bank's source-drain voltage in
       oscillation. At the balanced point of the slow corner the bank is in triode and carries
       less than the mirror unit; this is listed with R2.
     - startup prints vbp_settle_ns (row vbp_settling, listed) and core_op prints the bank
       units against the mirror unit.
   * - R8
     - m was defined as a width ratio, half of the linear model's m.
     - medium
     - m = g_cpl/(g_mn + g_mp), with the coupled widths from the equal-gm condition and a width
       ratio of 0.8.
     - core_op prints g_mn, g_mp, g_cpl and m at every corner (row coupling_ratio).
   * - R9
     - Quadrature settles slowly, so a bench could read a transient.
     - medium
     - Two windows of 10 cycles, 20 ns apart, must agree within 0.05 degrees or the run is void.
       cover, swing and iq start near the wanted quadrature state.
     - tools/waveform.py and its tests, used by every deck.
   * - R10
     - Power read from a supply that also feeds the loads.
     - medium
     - The latch loads have their own supply.
     - osc reads the macro's own supply. load_isolation doubles the latch tails at tt and
       prints the change of the macro's supply power (row load_isolation).
   * - R11
     - The amplitude budget is too high at the low bands.
     - medium
     - ICUR is taken per band from the datasheet's table (ICUR 2 at BAND 0, 4 at BAND 8,
       6 at BAND 15 in the benches).
     - swing prints the buffer and tank swings at BAND 0 and 15 at slow.
   * - R12
     - Phase-noise restarts lose the inductor current.
     - medium
     - No restart at all in sign-off: the pnoise bench puts its 16 injections into four runs
       per tank, one pulse after another in the steady state, and compares each run with a saved
       run that has no injection. Over the 8 cycles before its first pulse each injection run
       must track the saved run within 0.1 degrees and 0.1% (the plan's 20 cycles are for a
       restart; here both runs are one deck up to the pulse, so 8 cycles are what was run). A restart, uic with node voltages and both inductor currents or a snapshot of every
       device state, holds at 27 C but not at 105 C, where ngspice resumes a snapshot with its
       devices at 27 C (see the failure note on snapshot restarts).
     - tests/test_pnoise.py (the closed-form RLC tank, the tracking limits, an injection that
       leaves the saved run, and a kit oscillator at 105 C that tracks) and the bench's own
       tracking check. The restart modes were removed from the estimator, so their cases went
       with them.
   * - R13
     - CI time: serial phase-noise runs past their time-out, faults uncounted.
     - medium
     - Four sequential injection runs per tank run side by side on four workers, near-quadrature
       starts, faults aimed at osc at typical.
     - Times of pnoise, of one iq sample and of the whole CI run are recorded in the README.
       With the extracted core the CI run of commit 40837ab took 103 min, near the 120 min
       limit, and osc and startup may run 60 minutes (row ci_time in the pending list).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - An RC lag shrinks toward the low bands, so the wrong sequence could stay locked there
       while osc, run at BAND 8 alone, passes.
     - high
     - The lag is sized for tan(phi) near 0.8 at 2.45 GHz, so by the RC estimate sin(phi) is
       still about 0.56 at 2.06 GHz, above m = 0.4.
     - osc starts in the wrong mode at BAND 0, 8 and 15 at every corner and reports the lead
       angle farthest from +90 degrees. Power stays at BAND 8.
   * - Q2
     - Nothing decides which BAND a die uses for a link frequency, so a slow die can miss
       2.45 GHz with the band that suits a typical one.
     - high
     - The trim sequence must also pick, for each link frequency, the BAND that reaches it
       nearest 0.6 V, and store it in the fuses; the model must show the frequency reached at
       every corner.
     - The trim sequence picks the band of each link frequency (Trim, section Choice of BAND), and
       the model bench's reading shows every link frequency reached within 0.2 to 1.0 V over the
       four extremes with the frozen codes (link_frequency): at least 48.7 MHz of margin in the CI
       run of commit 93800d5.
   * - Q3
     - KVCO is trimmed at each corner's own temperature and supply, but a die is fused once
       and then used over the whole range.
     - high
     - The trim sequence must choose the VAR codes at the production-test condition, freeze
       them, and report the worst KVCO over the temperature and supply extremes.
     - The codes are chosen at 1.2 V, 27 C and frozen, and kvco is read over 0 and 105 C by 1.08
       and 1.32 V with them: 257.7 to 357.1 MHz/V in the CI run of commit 93800d5.
   * - Q4
     - I/Q error judged at BAND 8 only, although a fixed mismatch gives a larger error where the
       tank capacitance is least.
     - medium
     - iq runs at BAND 0, VAR 4 and 0.6 V, the least band capacitance. Without mismatch
       (signoff sim, schematic) it sits at 2.601 GHz at fast, and at 2.754 to 2.772 GHz over
       four samples at tt; at slow BAND 1 already sat at 2.825 GHz. BAND 1, where the bench
       first ran, sat at 2.563 GHz at fast, below 2.60 GHz, and was left. This point does not
       bound the error over the link range: the worst error of the samples can be larger at the
       lower tuning voltages where the link frequencies lock, and the datasheet gives the
       iq_error figure with its condition.
     - iq (iq_error). Outside CI, with the same four mismatch seeds at tt (signoff sim,
       schematic): errors of 0.08, 1.73, 1.08 and 0.37 degrees at BAND 0 and 0.12, 1.73,
       1.08 and 0.36 at BAND 1, against 0.27, 1.25, 0.97 and 0.31 at BAND 8 (a copy of the iq
       deck at ICUR 4 with a 2.4 GHz kick), so the worst is 1.73 against 1.25. Four samples,
       not the twenty of the row. In the CI run of commit 94c9e9b the twenty samples a corner
       sat at 2.750 to 2.772 GHz at tt, 2.877 to 2.894 GHz at slow and 2.595 to 2.611 GHz at
       fast, so at fast the bench sits on 2.60 GHz within 0.2%; the worst error was 2.39
       degrees, at fast. Outside CI, on commit f191712 at slow (signoff sim, extracted core,
       seeds 1 to 20): BAND 2, VAR 2, VTUNE 0.41 V, 2.593 to 2.598 GHz, read a worst of 2.60
       degrees (seed 15), against 2.33 (seed 14) at BAND 0 in the CI runs of commits 93800d5
       and a12ef78; seed 14 read 0.92 there, so single samples move both ways.

Findings of the schematic review
--------------------------------

Once every transistor row was met on the schematic, a review read the netlists and re-ran single
blocks. Its findings are D1 to D10. The second table holds the findings of the readings of five
changes, each made before the change was built, from the specification, the plan and the change
alone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Fault coupling_direct leaves the lead near antiphase (-176 degrees, then 179 degrees 20 ns
       later). The waveform tool voided the run because its two windows differed, and a void run
       catches no fault.
     - high
     - The osc bench prints the late window's lead as the figure and the difference between the
       two windows as its own figure (osc.lead_drift_deg), held by the row settling (at most
       0.05 degrees, every corner). function_tt then fails on the lead. The design is unchanged.
       After the lock the lead creeps toward 90 degrees with a time constant near 40 ns at slow,
       so osc runs 120 ns (0.034 degrees of drift at slow, against 0.072 at 90 ns).
     - tests/test_waveform.py (a far-off lead with drifting windows is printed, not voided). The
       fault coupling_direct on function_tt: osc at tt on the patched copy reads -167.4 degrees.
   * - D2
     - The phase-noise estimate had no FM term. Low-frequency noise on the varactor gates, the
       varactor control nodes, the banks' top nodes and VBP moves the tank frequency as VTUNE
       does, and the gate term alone was worth about -111.5 dBc/Hz against the printed -117.5.
     - high
     - The estimator adds one FM term for each such node: its .noise density at the offset, with
       the other terms' nodes held at AC ground so that each device is counted once, times its
       frequency sensitivity from two short transients with a small current stepped into the
       node each way. Each term and the ISF term are printed. VTUNE's source noise belongs to the
       PLL's loop filter and is left out, which the report says. The first run with the terms gave
       -97.8 dBc/Hz at slow, 105 C, with VBP at -98.6 (see the note on bias noise), which led to
       the sink gate filter, the four mirror devices and the wider switches.
     - tests/test_pnoise.py (a tank whose capacitor is swept by a noise voltage of known density
       through a known slope, held nodes counted once, a current-referred term). pnoise at slow,
       105 C in CI (phase_noise).
   * - D3
     - The estimator kept three modes (uic, snapshot, sequence) and the bench used only one.
     - medium
     - Only the sequential mode is left. The snapshot and restart behaviour of ngspice stays in
       the failure notes on restarts.
     - tests/test_pnoise.py keeps the closed-form tank, the tracking checks and the garbled and
       missing inputs, and adds the FM cases.
   * - D4
     - The varactor gate bias followed VDD through a 30 k rhigh and two small diodes, so supply
       pushing was about -300 MHz/V and 1 mV of supply ripple at 1 MHz gave FM sidebands near
       -30 dBc.
     - high
     - The gate level is an IREF copy into rppd, filtered by a 300 um rhigh and 5.4 pF, and a
       PMOS source follower with a filtered PMOS current source drives the gate line. The gate
       resistors are 780 k (60 um at the gate, 180 um toward the line), chosen against their own
       noise at 1 MHz. The aim was 6 nV/sqrt(Hz) on the active gates' mean at 1 MHz and under
       0.05 V/V of line movement; the varactor testbench gives 0.011, 0.001 and 0.009 V/V at slow,
       tt and fast and prints the gate noise.
     - pushing at every corner (row supply_pushing, at most 50 MHz/V). varbank prints the gate
       noise at 1 MHz and the line's supply rejection. The gates term of pnoise.
   * - D5
     - Off band switches were overstressed. Parked at VDD, an off unit's switch nodes swung from
       1.025 to 1.629 V at fast, BAND 0, 0.2 V tune, so V_GD and V_DB reached 1.63 V against the
       kit's 1.6 V.
     - high
     - Off units are parked at 0.7 VDD from a rhigh divider with a 5 pF MIM and one transmission
       gate a bit. The band switches now peak at 1.16 V, and every thin-oxide class stays at or
       below 1.34 V. BAND 0's off capacitance rose by about 4 fF (0.3 % of frequency).
     - stress (row device_voltage, fast at 0 and 105 C, nets that survive the drawn core).
       capbank prints the off capacitance and the band-change settling. cover at every corner.
   * - D6
     - The varactor gates settle far more slowly than the benches run, so the frequency benches
       read about 1 % high at slow, BAND 15.
     - medium
     - The frequency testbenches include a gate preset that pulls each gate to its line by its
       own cycle average between 10 and 35 ns and then lets go, so they read the settled state.
       A 1.5 us run at slow with the preset stays within 0.01 % of its 51 ns reading, and a 2 us
       run without it ends within 0.04 % of that once its gate offset is extrapolated. The
       frequency settles to 0.1 % about 4.2 us after EN at slow (computed, see the frequency
       settling document).
     - settle (outside CI, see the frequency settling document). gate_dc_path and the fault
       varbank_gate_open keep the preset from hiding a gate path.
   * - D7
     - The current bank did not set the current at slow, even while oscillating (source-drain
       0.108 to 0.169 V at ICUR 6, 4.76 mA drawn against 5.6 mA from the codes).
     - medium
     - Bank units at three quarters of the mirror device (36u/0.3u) and pairs 1.25 times wider.
       At slow, BAND 15, the bank sits at 0.251 V (least 0.232 V) at ICUR 0 and 0.210 V (least
       0.161 V) at ICUR 7, and the step from ICUR 0 to 7 is 2.33 against 2.40. The note on bank
       headroom no longer says that oscillation restores it.
     - headroom in signoff/qvco_devices.toml (row bank_step, slow, within 5 %).
   * - D8
     - The PMOS pairs' source to n-well junction is forward biased by 0.49 to 0.54 V, and a later
       change could make its current large unseen.
     - low
     - core_op prints the n-well current of the I core's PMOS pair (the sum of its devices' bulk
       current) against the core current. It stays small at every corner (0.06 % at fast), so
       no change was made.
     - core_op in signoff/qvco_devices.toml (row well_current, at most 1 %, every corner).
   * - D9
     - Once qvco_core is drawn, core_op reads device quantities that an extracted cell renumbers,
       so coupling_ratio, bank_headroom and well_current would go void.
     - high
     - The device-level rows moved to signoff/qvco_devices.toml, a configuration of kind models
       whose qvco_core is always the schematic, with its own copy of the tt, slow and fast
       corners. signoff/qvco.toml keeps only rows taken from nets and port currents.
     - core_op and headroom in signoff/qvco_devices.toml in CI. Since qvco_core is drawn,
       every row of signoff/qvco.toml printed its figure on the extracted core (CI run of
       commit 40837ab).
   * - D10
     - ICUR codes were known for three bands only, and VBP took 20.4 ns to settle at slow.
     - medium
     - The ICUR table gives the lowest code of every band that meets 0.6 Vpp of swing, 0.5 V of
       tank peak and 24 ns of start-up at slow (see the ICUR table), and every bench takes its
       code from it. VBP settles in 2.8 ns at slow with four mirror devices on a 16 x IREF sink
       and the sink held saturated while disabled.
     - make icur (outside CI). startup (rows vbp_settling and startup) and bias at every corner.

Findings on the plan for layout and model
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A bias filter below 100 kHz would hold the varactor gates off their level for
       microseconds.
     - medium
     - The gate bias is judged by its noise density and supply rejection, with a
       low-impedance follower driving the line (D4).
     - varbank at every corner (gate_dc_path) and the gate preset of the whole-macro benches.
   * - P2
     - The extracted core voids core_op (D9).
     - high
     - As D9: the device-level rows stay on the schematic core in signoff/qvco_devices.toml.
     - core_op and headroom in signoff/qvco_devices.toml, and every row of signoff/qvco.toml
       on the extracted core, in the CI run of commit 40837ab.
   * - P3
     - A kvco row judged by the trim sequence's own counter cannot catch a counting slip.
     - high
     - kvco is read from the model's own frequency with the frozen codes by model/kvco_tb.sv,
       which shares no code with the sequence's counting, and the counter has known-answer tests.
     - The planted fault trim_wrong_step (KVCO over 0.9 V instead of 0.6 V) fails kvco (411 to
       486 MHz/V at tt in a patched copy; caught in the CI run of commit 93800d5), and the
       counter's known-answer bench rejects a factor of 2/3, of 2 and a swapped pair in pytest.
   * - P4
     - Agreement at 0.2 and 1.0 V alone lets the model's KVCO differ by about 100 MHz/V, and a
       slip inside a fitted block moves model and transistors together.
     - high
     - The transistor runs include the trim's points 0.3 and 0.9 V, an own row holds the model's
       KVCO to the transistors' within 5 %, and a planted circuit fault moves the model.
     - kvco_agreement is missed at fast (5.88 %, pending). The planted fault var2_stuck_park
       fails model_agreement (4.27 % at tt in a patched copy; caught in the CI run of commit
       93800d5).
   * - P5
     - The model has no temperature input, so frozen codes cannot be judged over 0 to 105 C.
     - medium
     - The model has a temperature input, and each corner is fitted at 0 and 105 C by 1.08 and
       1.32 V and at the test condition (Model, section Parameter file).
     - kvco over the four extremes with frozen codes, in the CI run of commit 93800d5.

The readings of the six changes were: C1, the varactor gate bias taken from IREF (D4), read in a
form with a flipped voltage follower; C2, the band switches parked at a mid level (D5); C3, one
varactor gate bias generator for both tanks; C4, a filtered bank gate line with a bypass during
the start-up kick; C5, the sink and cascode gate filters with four mirror devices and wider
switches, which replaced C4; and C6, the two varactor banks' gate bias lines joined in the macro,
each bank keeping its own generator.

Readings of the topology changes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1.1
     - Varactor gate bias from IREF through a follower: a follower cannot hold the supply
       rejection at both corner ends (headroom at ss, 1.08 V, the sense device out of saturation
       at ff).
     - high
     - The built form is a plain PMOS source follower with a filtered current source, not the
       flipped follower that was read. The line moves 0.011, 0.001 and 0.009 V per volt of
       supply at slow, tt and fast, 0.018 V/V at slow, 105 C, and at most 0.012 V/V at the
       crossing corners.
     - varbank at every corner and at the crossings.
   * - C1.2
     - The follower's well must sit on the bias line.
     - medium
     - The follower's well is tied to its source, the line.
     - Netlist.
   * - C1.3
     - A follower loop without compensation can limit-cycle.
     - medium
     - The built follower has no loop. Over 1 us with no stimulus the line moves by less than
       0.2 nV, and a 1 uA load step moves it by 1.89 to 1.97 mV with no ringing.
     - varbank and settle (outside CI).
   * - C1.4
     - The frequency settling after EN is set by the level filter and the gate time constant,
       about 10 to 15 us.
     - medium
     - None in the circuit. The level filter is not disturbed by EN, and the slow part is the
       gate time constant of 1.6 us. At slow the frequency comes within 0.1 % about 2.2 us after
       the start with EN held high and about 4.2 us after EN from the disabled state (computed
       from a 200 ns run from the disabled state, the time constant and the frequency's slope
       against the gate offset).
     - settle (outside CI); see the frequency settling document.
   * - C1.5
     - A testbench-only gate preset hides an open or wrong gate path and is an ideal element on
       inner nodes.
     - medium
     - The preset stays, because a whole-macro run cannot wait microseconds. The varactor
       testbench, which has no preset, holds every gate to following a 10 % IREF step on its line
       (row gate_dc_path), and the planted fault varbank_gate_open, one unit's gate resistors
       returned to a net of their own, must fail that row. The preset cannot hide a wrong DC
       level on the line itself, which the same testbench prints.
     - varbank (gate_dc_path) and the fault varbank_gate_open in CI.
   * - C1.6
     - The fast-corner gate level (about 0.82 V) lies below the range checked for the C-V centre.
     - low
     - Coverage is met at fast (2.769 GHz for BAND 0 at 1.0 V, 2.045 GHz for BAND 15 at 0.2 V).
       KVCO at fast comes with the model.
     - cover at every corner.
   * - C2.1
     - Park of off band switches at a mid level: the off capacitance rises and costs BAND 0
       coverage, tightest at slow.
     - medium
     - Park at 0.7 VDD, not VDD/2. The rise is about 4 fF, 0.3 % of BAND 0's frequency; BAND 0
       at 1.0 V reads 2.900 GHz at slow and 2.769 GHz at fast, so fast is the tighter corner.
     - cover at every corner (coverage_high); capbank prints the off capacitance.
   * - C2.2
     - A band change pulls the park level down and settles in microseconds.
     - low
     - About 20 k and 5 pF at the park level and transmission gates of 1 um and 2 um. The
       capbank bench steps from BAND 15 to 0 (1.19 us at slow), and the trim procedure must wait
       at least 10 us after a band change.
     - capbank band-step case at every corner.
   * - C3
     - One varactor gate bias generator for both tanks instead of one a tank: the read found no
       coupling or settling problem, a 3 dB rise of the generator's FM term because its noise
       would be common to both tanks, and new port and bench duties.
     - medium
     - Not built in this form. The generators were first judged too small a part of the I/Q
       error (0.27 degrees of spread at tt), but those group runs did not keep the full run's
       draws. With the draws kept they were the largest part at slow, and the two banks' lines
       were joined instead (C6), which keeps both generators and their noise.
     - iq with mismatch on the generators only (benches/iq_groups.py, outside CI).
   * - C4.1
     - A filtered bank gate line (VBP through about 1.5 M to 10 pF) with a bypass during the
       start-up kick: the kick would end while the filtered line is still about 0.3 V high, and
       the rest would settle over tens of microseconds.
     - high
     - Not built. The noise is filtered at the sink's gates instead (C5), where the line stays
       biased while disabled.
     - None; the change was dropped.
   * - C4.2
     - The same filtered line: the frequency benches start from the DC operating point with EN
       high and would hide the slow tail.
     - high
     - Not built, as C4.1.
     - None.
   * - C4.3
     - The same filtered line: off PMOS leakage at ff, 1.32 V, 105 C would move it by about
       70 mV through 1.5 M, depending on the ICUR code.
     - high
     - Not built, as C4.1.
     - None.
   * - C5.1
     - Sink gate filter (1 M, 10 pF at the sink's gate line): an EN edge kicks charge from the
       sink devices into the filtered line, which then recovers over about 10 us.
     - high
     - The sink already runs from VDD while disabled, so its devices stay saturated across EN
       and the edge kicks little charge. VBP settles within 1 % in 2.8 ns at slow.
     - startup (vbp_settling) and bias at tt, slow and fast.
   * - C5.2
     - The filtered line takes about 100 us to settle after IREF starts or steps.
     - medium
     - None in the circuit. VDD and IREF must be stable for 150 us before the first EN, which the
       datasheet must state. The benches start from the DC operating point.
     - None yet; listed with the datasheet.
   * - C5.3
     - The noise estimate after the change leaves little margin to -104 dBc/Hz, and lower ICUR
       codes or mid-rail VTUNE raise the switch terms.
     - high
     - The ICUR switches are sized by their unit count (8u/16u, 16u/32u, 32u/64u) and the
       varactor control switches are 8u/16u. The wider control switches cost varactor Q (VAR 4
       at 0.6 V: 177 to 138 at tt, 121 to 81 at fast, 214 to 203 at slow); the row is met with
       them at -106.0 dBc/Hz.
     - pnoise at slow, 105 C in CI (phase_noise).
   * - C5.4
     - Gate leakage of the sink devices through 1 M at ff, 1.32 V, 105 C.
     - low
     - None needed: about 0.9 mV, 0.5 % of the sink current.
     - bias at fast (imir_err_pct).
   * - C6.1
     - Joined gate bias lines: the I/Q gain rests on two samples at one corner, and a sample in
       which the generators' offset cancelled other errors would grow.
     - medium
     - None needed in the circuit. The iq testbench runs 20 samples at tt, slow and fast.
     - iq (iq_error) at every corner in CI; the slow run before CI is in the I/Q error
       contributions.
   * - C6.2
     - With either follower able to hold the joined line, a dead follower or current source in
       one bank is hidden from every frequency row (the line moves 53 to 93 mV, both tanks alike).
     - medium
     - core_op prints each bank's share of the two followers' current on the line, row
       gate_line_share (0.4 to 0.6), at every corner. The row judges the schematic, so it guards
       against a netlist slip. A follower that fails in silicon is still not seen by any test of
       the macro; it moves the line by 53 to 93 mV, which the trim takes up. No fault is planted
       for it.
     - core_op in signoff/qvco_devices.toml in CI.
   * - C6.3
     - A missing joint in the macro netlist reads the same as the joined line at nominal.
     - medium
     - core_op steps the I bank's filtered level by 10 nA and prints the Q bank's gate step
       against the I bank's, row gate_line_join (at least 0.9; 1 when joined, 0 when not).
     - core_op in signoff/qvco_devices.toml in CI.
   * - C6.4
     - Benches that name the line inside one bank stop resolving once the line is a port.
     - medium
     - The gate preset, the settle bench and the varactor bank bench use the macro's net (vgate)
       or the bench's own line, and the varbank_gate_open patch follows the new port list.
     - Every frequency bench in CI; the fault varbank_gate_open in CI.
   * - C6.5
     - The varactor bank's own bench must load the new port as the macro does.
     - low
     - The varbank bench places a second bank on the same line with its tank nodes held, and the
       line's wire estimate. The load step on the line now reads half of its earlier figure.
     - varbank at every corner (gate_dc_path).
   * - C6.6
     - The joined line needs an estimated wire load.
     - low
     - 20 fF on the line in circuit/qvco.spice, with the other estimated wire loads.
     - cover and iq at every corner in CI.
   * - C6.7
     - The noise figures recorded for one bank's line are out of date.
     - low
     - The pnoise gates term averages the gates of both banks in one noise analysis, so it counts
       the correlation. It read -115.98 dBc/Hz at slow, 105 C before and after the change, as
       expected for two equal generators whose noise is averaged either way.
     - pnoise at slow, 105 C (phase_noise).

Findings on the drawn core and the repaired macro
-------------------------------------------------

A review read the drawn core and the macro after the core was drawn, with short runs on a copy,
and found E1 to E6.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The eight PMOS pair dummies had drain, gate and source on vdd inside the pair's n-well,
       which sits at the tank common mode, so their p+ was forward biased by 0.64 to 1.0 V. LVS
       drops shorted dummies and could not see it.
     - high
     - Each pair dummy now has its drain, gate and source on its own well's common-mode net, and
       the vdd track that fed only them is gone. The NMOS dummies stay on vss in the substrate and
       the bank-array dummies on vdd in the vdd well. No device of the extracted netlist has its
       drain, gate and source on one net and its bulk on another.
     - Row pair_well_current (osc, every corner): the n-well current of each pair, from the drop
       across its common-mode resistors against the tank mid-point, against the core current,
       at most 1 %. On the layout before the fix it failed at fast with 45.6 uA a core against
       1.32 mA, 3.45 % (``signoff sim signoff/qvco.toml osc --corner fast``, layout of commit
       46fa92d with the osc testbench of commit e4d8dab, extracted core). In the CI run of commit
       6a02938 it reads 0.023 % at most (fast).
   * - E2
     - The I bank units sat left of the mirror and the Q units right (centroids about 44 um
       apart), and vdd entered the Metal5 strap at one end. A 1 mV supply step on one bank moves
       the I/Q lead by about 0.93 deg at tt.
     - high
     - The I and Q units are interleaved about the mirror unit, each bank the other's mirror
       image: the centroids coincide at ICUR 1 and lie at most 6.3 um apart at the other codes.
       vdd is fed at both ends of the strap. A Metal4 plate balances the two top nodes' load at
       the drain crossing (the failure note on the bank drain crossing).
     - The layout document computes the supply each bank sees from the drawn strap, taps and rail
       (benches/bank_supply_drop.py, tested): no difference with both ends fed, at most 50 uV
       with one end, against 0.56 to 1.03 mV before. The sensitivity is 0.93 deg a millivolt
       (benches/bank_supply_step.py on a schematic iq run at tt), so the strap adds no I/Q error
       with both ends fed and at most 0.05 deg with one.
   * - E3
     - The phase-noise estimate injects only at the tank nodes, where the banks' noise splits
       equally, so the banks' noise near 2f0, which the switching pairs mix down to the carrier's
       sidebands, has no path in it.
     - low (measured)
     - None needed in the circuit. The path was estimated once: -131.1 dBc/Hz at slow, 105 C,
       24.6 dB under the total estimate, adding 0.015 dB to it.
     - benches/tail_isf.py through benches/tail_isf.toml, outside CI, on the extracted core of
       commit 46fa92d (before the repairs of E1 and E2), recorded in the bank noise document
       with its ISF coefficients and densities.
   * - E4
     - The ICUR table came from the schematic core, where BAND 4, 8 and 12 had only 2 to 6 mV
       over the 0.5 V tank amplitude budget, and the drawn core adds 79 fF a tank.
     - medium
     - The table was made again on the extracted core at slow: BAND 4 moves from ICUR 1 to 2 and
       BAND 8 from ICUR 2 to 3, and the BAND 8 testbenches (osc, pushing, load_isolation,
       core_op) follow it. BAND 12 keeps ICUR 3 at 0.502 V.
     - make icur on a clone of commit 3588902, outside CI, recorded in the ICUR table document
       with every band's swing, tank peak and start-up.
   * - E5
     - CI took 6192 s of its 120 minutes on 8 cores (about 760 CPU minutes), and a later machine
       may have 2 cores.
     - high
     - The whole-macro testbenches integrate with trapezoidal steps, 10 ps where no frequency is
       read and 4 or 5 ps where one is, and the phase-noise bench at 8 ps (the time step
       document); start-up's noise seed holds 20 ps at the same density; iq_nominal, which ran
       osc's BAND 0 circuit again, is read from osc; .ci/run times every ngspice run. The aim is
       still missed: the 60 iq samples of 65 ns take 153 CPU minutes, and shorter presets,
       coarser steps and a weaker start were tried and recorded in the time step document.
     - The CI run of commit 6a02938: 2917 s (ci_seconds) and 20216 s of ngspice CPU
       (ci_cpu_seconds) against 6192 s and about 760 CPU minutes before, every row and corner and
       the 60 samples kept. The CI run of commit 93800d5, which adds the model bench and its two
       planted faults, took 4960 s and 35784 s of ngspice CPU. A profile of one iq sample put 88 %
       of its time in evaluating the 1189 device instances, at about four Newton iterations a
       step. Listed as ci_time.
   * - E6
     - IREF 10 % high never meets the slow corner: at ss, 1.08 V, 0 C with 55 uA the bank's
       source-drain voltage read 0.130 V and the bank current 17 % off the mirror's ratio on the
       schematic core.
     - medium
     - Not repaired here. The crossing case belongs with the crossings on the extracted core.
     - Listed in the pending list (crossing_iref_high) until make crossings runs it.
