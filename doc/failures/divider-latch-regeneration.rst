Divider load did not regenerate
===============================

The first divide-by-2 load used 8 um tails, 4 um clock devices and 2 um track and hold pairs at
300 uA per latch. Its outputs stayed at zero differential at every clock frequency, even when
started from a full state. The clock and the latch outputs share a common mode near vdd - 0.2 V,
so at slow the tail node sat at 0.12 V with the tail device in triode, and the latch lost its
state within a clock half period.

The tails and the diode were widened to 24 um, the clock devices to 8 um and the hold pair to
8 um beside a 4 um track pair. The hold pair then regenerates within a half period at 2.8 GHz
and the load divides at slow, tt and fast with a 0.8 Vpp clock. With a 0.5 Vpp clock it divides
at slow and tt but not at fast, where it stays balanced.

Each load has a balanced equilibrium that no simulated noise disturbs, so the benches start it
with a 100 uA, 100 ps differential current into the slave outputs.
