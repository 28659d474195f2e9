Core pairs took the top band
============================

The first core was sized for gm/id near 10 in the PMOS pair at the slow current density, which gave
180 um PMOS, 150 um coupled NMOS and 120 um coupling NMOS devices at 0.3 um. A core run with a fixed
0.95 pF MIM across each tank oscillated at 2.19 GHz at tt, so the pairs added about 0.8 pF
differential under large-signal swing, against a BAND 0 budget near 1.1 pF for the whole tank. The
gate capacitance in strong inversion, not the small-signal value at the balanced point, set the
figure.

All core widths were scaled to 0.45 of that first cut (80 um PMOS, 52.5 um NMOS from the equal-gm
condition, 42 um coupling). The core still starts within 12 ns at ss, 1.08 V, 0 C, and the pairs now
add about 0.36 pF. The tank inductance was then raised from 3 to 3.8 nH so that BAND 0 at 1.0 V sits
near 2.85 GHz instead of above 3.2 GHz, which also raises R_p and the swing for the same current.
