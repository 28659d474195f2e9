I/Q bench below 2.60 GHz at fast
================================

The iq bench was moved from BAND 8 to BAND 1 at 0.6 V so that it would judge the error where the
tank capacitance is least, since a fixed mismatch gives a larger error there. At tt BAND 1 sat at
2.70 to 2.72 GHz, above 2.60 GHz. At fast, without mismatch (signoff sim, schematic), it sat at
2.563 GHz: a fast die serves 2.60 GHz with less tank capacitance than the bench had, so the bench
did not bound the error there.

Cause: the varactors' capacitance at 0.6 V moves with the corner (2.825 GHz at slow against
2.563 GHz at fast at the same codes), and BAND 1 was chosen from the tt figure alone.

Fix: iq runs at BAND 0 and 0.6 V, which sits at 2.601 GHz at fast without mismatch and at 2.754
to 2.772 GHz over four samples at tt; at slow it has less capacitance than BAND 1, which already
sat at 2.825 GHz. With the same four seeds at tt, the
errors at BAND 0 and BAND 1 agree within 0.04 degrees (worst 1.73 at both).
