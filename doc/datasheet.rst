runnel-quad datasheet
=====================

runnel-quad is a quadrature LC VCO hard macro on IHP SG13G2 for the die-to-die link PHY. It covers
the link frequencies of 2.30 to 2.60 GHz from one 1.08 to 1.32 V supply over 0 to 105 C. Two
complementary cross-coupled LC cores are locked in quadrature by NMOS coupling pairs, and a series
resistor at each coupling gate makes I leading Q the only stable sequence. Each tank holds a
binary band bank and a switched varactor bank, and both varactor banks take their gate bias from
one line. The buffers drive differential I and Q outputs into the divider latch pair. Band,
varactor and current codes are fuse pins that are set once at production test, and the macro holds
no logic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - One supply for the cores, buffers and bias block
   * - VTUNE
     - input
     - 0.2 to 1.0 V
     - Tuning voltage from the PLL loop filter
   * - IREF
     - input
     - 50 uA
     - Reference current, drawn out of the pin by the chip's bias generator
   * - EN
     - input
     - CMOS
     - Enable (1 runs the macro)
   * - BAND[3:0]
     - input
     - CMOS, fuse
     - Band bank code
   * - VAR[2:0]
     - input
     - CMOS, fuse
     - Varactor bank code
   * - ICUR[2:0]
     - input
     - CMOS, fuse
     - Core current code
   * - IP, IN
     - output
     - CML
     - Differential I output
   * - QP, QN
     - output
     - CML
     - Differential Q output, lagging I by a quarter period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 105
     - C
   * - IREF
     - 45
     - 50
     - 55
     - uA
   * - VTUNE
     - 0.2
     -
     - 1.0
     - V
   * - Link frequency, in 50 MHz steps
     - 2.30
     -
     - 2.60
     - GHz

The sign-off corners move process, supply, temperature, passives and IREF together. They are tt
(1.2 V, 27 C), slow (ss, 1.08 V, 0 C, passives wcs, IREF 0.9 x) and fast (ff, 1.32 V, 105 C,
passives bcs, IREF 1.1 x). The outputs are loaded by the divider latch pair, which every
whole-macro testbench includes.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Input
     - Codes
     - Effect
   * - EN
     - 0, 1
     - At 1 the macro runs. At 0 the current banks and the buffer tails are off and the outputs
       stop, while the bias block keeps its reference lines biased.
   * - BAND[3:0]
     - 0 to 15
     - Each set bit switches its binary band capacitor onto both tanks. BAND 0 is the highest band
       and BAND 15 the lowest.
   * - VAR[2:0]
     - 0 to 7
     - 1 + VAR of the eight varactor units of each tank follow VTUNE, and the rest are parked.
       VAR 4 is the middle code.
   * - ICUR[2:0]
     - 0 to 7
     - 5 + ICUR current bank units feed each core, 0.15 mA a unit at typical. The code of each band
       is taken from the ICUR table below.

The ICUR code of a band is the lowest one that meets 0.6 Vpp of buffer swing, 0.5 V of tank peak
and 24 ns of start-up at the slow corner on the extracted core (ICUR table, section Table).

.. list-table::
   :header-rows: 1

   * - BAND
     - ICUR
   * - 0 to 3
     - 1
   * - 4 to 7
     - 2
   * - 8 to 12
     - 3
   * - 13 to 15
     - 4

Power-up and enable
~~~~~~~~~~~~~~~~~~~

VDD and IREF must be stable for 150 us before the first EN. The bias block filters the gates of
its sink and of their cascodes (about 1 M and 10 pF each), and these lines take about 100 us to
settle after IREF starts or steps (Design review, section Readings of the topology changes, case
C5.2). The testbenches start from the DC operating point and do not cover an earlier EN.

While EN is low the bias block draws 0.85 mA at slow, 0.97 mA at tt and 1.10 mA at fast from VDD,
so that its devices stay saturated across the enable edge. These figures are from the bias
testbench on the schematic (``signoff sim signoff/qvco.toml bias --corner tt,slow,fast`` on
commit 1e46b56).

After EN rises, VBP is within 1 % of its final value in 2.38 ns and the outputs reach 90 % of
their final amplitude in 19.6 ns at slow (rows vbp_settling and startup below). The frequency then
still settles for several microseconds, as described under Frequency settling after enable below.

After every band change at least 10 us must pass before the frequency is used or measured. A band
change pulls the band bank's park level down, and it settles in microseconds (1.19 us at slow from
BAND 15 to 0, Design review, section Readings of the topology changes, case C2.2).

Results
-------

The figures below are from the CI runs of commits 6a02938 and 93800d5 on clean clones (``signoff
run signoff/qvco.toml`` on 8 cores), written CI 6a02938 and CI 93800d5 in the table. The whole-macro rows simulate
qvco_core extracted from its layout (capacitance only) with the other blocks as schematics and
estimated wire loads between them, marked extracted core. The gate_dc_path row simulates the
varactor bank alone as a schematic. Each figure is the worst over the corners the row names.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - I-to-Q lead at typical (function_tt)
     - 80 to 100 deg
     - 90.04 deg
     - tt
     - extracted core
     - CI 6a02938
   * - I-to-Q lead at every corner (function)
     - 80 to 100 deg
     - 90.05 deg
     - slow
     - extracted core
     - CI 6a02938
   * - power
     - at most 10 mW
     - 6.17 mW
     - tt
     - extracted core
     - CI 6a02938
   * - coverage_low, lowest frequency reached
     - at most 2.30 GHz
     - 2.038 GHz
     - fast
     - extracted core
     - CI 6a02938
   * - coverage_high, highest frequency reached
     - at least 2.60 GHz
     - 2.753 GHz
     - fast
     - extracted core
     - CI 6a02938
   * - phase_noise at 1 MHz offset
     - at most -104 dBc/Hz
     - -106.16 dBc/Hz
     - slow, 105 C
     - extracted core
     - CI 6a02938
   * - phase_noise_stretch
     - at most -110 dBc/Hz
     - -106.16 dBc/Hz (missed)
     - slow, 105 C
     - extracted core
     - CI 6a02938
   * - iq_error, worst of 20 mismatch samples a corner at BAND 0, VAR 4, VTUNE 0.6 V, above the
       link range at tt and slow
     - at most 3 deg
     - 2.33 deg
     - slow, sample 14
     - extracted core
     - CI 6a02938
   * - iq_error_stretch, at the same condition
     - at most 1 deg
     - 2.33 deg (missed)
     - slow, sample 14
     - extracted core
     - CI 6a02938
   * - iq_systematic, I/Q error with no mismatch at BAND 0
     - at most 1 deg
     - 0.053 deg
     - slow
     - extracted core
     - CI 6a02938
   * - swing, differential buffer output
     - at least 0.5 Vpp
     - 0.783 Vpp
     - slow
     - extracted core
     - CI 6a02938
   * - startup, EN to 90 % of the final amplitude
     - at most 30 ns
     - 19.6 ns
     - slow
     - extracted core
     - CI 6a02938
   * - vbp_settling, VBP within 1 % after EN
     - at most 8 ns
     - 2.38 ns
     - slow
     - extracted core
     - CI 6a02938
   * - supply_pushing at BAND 8, VTUNE 0.6 V, VAR 4
     - at most 50 MHz/V
     - 62.5 MHz/V (missed)
     - slow
     - extracted core
     - CI 6a02938
   * - device_voltage, peak across any thin-oxide device
     - at most 1.6 V
     - 1.335 V
     - fast, 0 C
     - extracted core
     - CI 6a02938
   * - load_isolation, power change when the latch tails double
     - at most 1 %
     - 0.005 %
     - tt
     - extracted core
     - CI 6a02938
   * - gate_dc_path, least share of an IREF step that a varactor gate follows
     - at least 0.99
     - 0.99988
     - fast
     - schematic
     - CI 6a02938
   * - core_area, bounding box of qvco_core
     - no limit
     - 18562 um2
     -
     - layout
     - CI 6a02938
   * - kvco, secant over VTUNE 0.3 to 0.9 V, after trim with frozen codes
     - 200 to 400 MHz/V
     - 257.7 to 357.1 MHz/V
     - slow
     - model
     - CI 93800d5
   * - model_agreement, model against transistor frequency
     - at most 1.5 %
     - 0.72 %
     - fast
     - model and extracted core
     - CI 93800d5
   * - kvco_agreement, model against transistor KVCO
     - at most 5 %
     - 5.88 % (missed)
     - fast
     - model and extracted core
     - CI 93800d5
   * - link_frequency, least margin of a link frequency within VTUNE 0.2 to 1.0 V
     - at least 0 MHz
     - 48.7 MHz
     - tt
     - model
     - CI 93800d5

The kvco row is the trim's secant over VTUNE 0.3 to 0.9 V (section Trim below). The slope
df/dVTUNE at a given VTUNE is not held to this window. It is steeper between about 0.3 and 0.6 V,
where the link frequencies lock, flatter above about 0.7 V and nearly flat above 0.8 V, so a PLL's
loop gain is taken from the frequency-against-VTUNE curves (the first plot under Plots, and the
model records). In the model records of the CI run of commit 93800d5 (every band, VAR 1 to 7,
tt, slow and fast), the slope over each 0.1 V step from 0.4 to 0.6 V is 1.4 to 1.8 times the
secant of the same code, and above 0.8 V at most 0.16 times it. With the codes that the trim chose
at each corner in the CI run of commit a12ef78, the same records put the seven link frequencies at
0.45 to 0.58 V at tt, slow and fast (each at its own supply and temperature), where the slope over
the 0.1 V step that holds the lock point reads 386 to 568 MHz/V.

The iq_error figure does not bound the link range: the worst error can be larger at the lower
tuning voltages where the link frequencies lock. At slow, BAND 2, VAR 2 and VTUNE 0.41 V, near
2.60 GHz, the same testbench on the extracted core read a worst of 2.60 deg over the same 20
samples, against 2.33 deg at BAND 0, in a run outside CI on commit f191712. Single samples moved
both ways, and the worst came from another sample (Design review, case Q4).

The kvco, model_agreement, kvco_agreement and link_frequency rows come from the model bench in the
CI run of commit 93800d5 (written CI 93800d5), and every other row of that run read the same figures
as the CI run of commit 6a02938, whose circuits and benches it shares. The same runs met the
sign-off's bench checks as well, which are the latch load's division ratio at 2.15 and 2.80 GHz,
the lumped inductor's Q, the drift of the I-to-Q lead after a wrong-mode start and the n-well
current of the PMOS pairs.

Missed and pending
~~~~~~~~~~~~~~~~~~

The CI run of commit 93800d5 ended SIGNOFF OPEN, with every failing item on the pending list. The
items that concern a user of the macro are these.

* supply_pushing is missed at slow, as described under Supply pushing below.
* phase_noise_stretch and iq_error_stretch are missed. Both are stretch rows and gate nothing.
* The bank's source-drain voltage at the balanced point (bank_headroom, a device row on the
  schematic core) reads 0.134 V at slow against 0.15 V. In steady oscillation the bank sits at
  0.21 to 0.25 V and the ICUR step is met.
* The latch load does not divide a 0.5 Vpp clock at fast, although it divides a 0.8 Vpp clock at
  every corner and the swing row reads 0.78 Vpp at slow.
* The crossing ss, 1.08 V, 0 C with IREF 10 % high has not been run on the extracted core.
* The extraction loses about 1.3 fF of body capacitance on each of the core's eight resistors,
  under 3 % of a coupling gate's capacitance (Layout of qvco_core, section Extraction limits).
* kvco_agreement is missed at fast: the model's KVCO over 0.3 to 0.9 V reads up to 5.88 % above
  the transistors' (BAND 8), against 5 %, while the model's frequency is within 0.72 % of the
  transistors' at every point. The trimmed codes keep the model's KVCO within 258 to 357 MHz/V.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate from the pnoise testbench at slow, 105 C, near
2.45 GHz with VAR 4, on the extracted core. It is the sum of two kinds of term. The ISF term
takes the white noise across both tanks, from .noise at the balanced operating point, through the
impulse sensitivity function that charge injection at 16 phases of the period gives. Each FM term
takes the noise density at 1 MHz on one group of low-frequency nodes and its frequency sensitivity,
and gives L(f) = K^2 S_v / (2 f^2). Every density is taken at the DC operating point.

.. list-table::
   :header-rows: 1

   * - Term
     - Noise source
     - L(1 MHz) (dBc/Hz)
   * - FM, VBP
     - the bias block and IREF, through the current banks
     - -110.04
   * - FM, bank top nodes
     - the current banks' own noise and the cores', referred as a current
     - -112.02
   * - ISF
     - white noise across the tanks
     - -114.02
   * - FM, control nodes
     - the var2 control switches between VTUNE and the active varactor units
     - -116.29
   * - FM, varactor gates
     - the gate bias line and the gate resistors of the active units
     - -117.69
   * - Total
     -
     - -106.16

All figures are from the CI run of commit 6a02938. A run of the pnoise testbench on commit 1e46b56
gave the same terms at BAND 6 (ICUR 2), VTUNE 0.576 V and 2.4506 GHz. The limit of -104 dBc/Hz is met and the stretch
of -110 dBc/Hz is missed. The largest terms are VBP and the bank top nodes. The bank noise that the
switching pair mixes down from the carrier's harmonics was estimated once on the extracted core,
24.6 dB below the whole estimate (Bank noise near the carrier's harmonics, section Results).

Supply pushing
--------------

Supply pushing is read at BAND 8 (ICUR 3), VTUNE 0.6 V and VAR 4 with a 40 mV supply step. In the
CI run of commit 6a02938 it was 62.5 MHz/V at slow, 30.8 MHz/V at tt and 22.0 MHz/V at fast on the
extracted core, and the row's limit of 50 MHz/V is missed at slow. In an earlier copy of the macro
at ICUR 4, holding the varactor gate line by an ideal source did not lower the slow figure (it read
-87 MHz/V), so the excess comes with the core, whose current and amplitude follow the supply at ss,
1.08 V, 0 C. The split of the slow figure is given in Supply pushing at the slow corner.

Frequency settling after enable
-------------------------------

Each varactor gate is coupled to its tank node through a MIM capacitor and returns to the gate bias
line through 240 um of rhigh, with a time constant of about 1.6 us at slow. At enable the tank
common mode rises from near 0 V and pushes every gate about 0.3 V above its line, so the frequency
starts low and settles with that time constant.

.. list-table::
   :header-rows: 1

   * - Case at slow, BAND 15, VTUNE 0.2 V, VAR 4, ICUR 6
     - Settling to 0.1 %
   * - EN raised from the disabled state
     - 4.2 us
   * - EN held high, oscillation started by the testbench's kick
     - 2.2 us

The enable figure is computed from three runs of the settle testbench on the schematic (the
enable run's gate offset, the free run's time constant of 1.59 us and the map of frequency against
gate offset), because one transient of 4.2 us would cost about 3.5 hours of CPU. The runs and the
method are given in Frequency settling, section Settling after enable. A PLL must allow for this
settling after EN, and the trim waits 10 us after EN for the same reason. The model has no
settling of its own.

Area
----

Only the core is drawn so far. qvco_core holds both cores with their cross-coupled and coupling
pairs, the lag resistors, the two current banks with the mirror and the bank switches. Its
bounding box is 18562 um2, about 168.0 x 110.5 um, in the CI run of commit 6a02938 (Layout of
qvco_core, section Sign-off of the drawn core). The inductors, band and
varactor banks, buffers and bias block are not drawn yet, so the macro's area is not known.

.. image:: qvco_core_layout.png

Trim
----

Every die is trimmed once at production test, at 1.2 V, 27 C and 50 uA of IREF with EN high. For
each band in turn, with the band's ICUR code from the ICUR table, the tester counts the rising edges
of IP during a 1 us gate at VTUNE 0.3 V and 0.9 V for each of the eight VAR codes. It computes
KVCO = (f(0.9 V) - f(0.3 V)) / 0.6 V and chooses, among the codes inside 200 to 400 MHz/V, the one
nearest 300 MHz/V. For each link frequency it then chooses the band whose straight-line estimate of
the VTUNE that reaches it is nearest 0.6 V. The tester waits 10 us after EN and after every band
change, and 1 us after every VTUNE step. The fused codes are one VAR and one ICUR code for each of
the 16 bands and one BAND code for each of the 7 link frequencies, and they are used unchanged over
the whole supply and temperature range. The full procedure is given in Trim, section Trim
procedure.

Plots
-----

The plots are made by ``python3 tools/plots.py RUN --out doc/plots`` (``make plots RUN=...``) from
the folder of one recorded sign-off run. Every plot below was made from the folders of the CI run of
commit 93800d5, and the list of sources that the script writes beside them names that run's folder
and files.

.. figure:: plots/freq_vtune.png

   Frequency against VTUNE at tt for every band at its trimmed VAR code, from the model (lines)
   and from transistor runs at BAND 0, 8 and 15 (markers, extracted core). Made from a run of the
   model bench at tt.

.. figure:: plots/kvco_bands.png

   KVCO, the secant over VTUNE 0.3 to 0.9 V, of every band after trim at tt, slow and fast, with
   the frozen codes at 0 and 105 C by 1.08 and 1.32 V, from the model, with the 200 and
   400 MHz/V window (model bench at each corner).

.. figure:: plots/phase_noise.png

   Phase noise at slow, 105 C, with its ISF and FM terms on the extracted core. The estimate
   exists at 1 MHz only, so each term and the total are drawn at -20 dB/decade through their
   1 MHz values, which assumes white densities and leaves out flicker noise (pnoise
   testbench).

.. figure:: plots/iq_samples.png

   I/Q error of every mismatch sample, the worse of the rising and falling edges, on the extracted
   core, with the 3 deg limit and the 1 deg stretch, 20 samples at each corner (iq testbench), at
   BAND 0, VAR 4, VTUNE 0.6 V, above the link range at tt and slow, a condition that does not
   bound the error over the link range (section Results).

.. figure:: plots/startup_slow.png

   Start-up from tank noise at slow on the extracted core, the differential I output of BAND 15
   and BAND 0 with the 90 % point that the startup row reads (startup testbench).
