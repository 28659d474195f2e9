Mismatch groups with mm_ok=0
============================

The first runs that split the I/Q error by device group set mm_ok=0 on every kit device outside
the group. The kit's mismatch subcircuits call agauss with a sigma of zero when mm_ok is not 1,
and ngspice then takes no random draw for that call. Every later instance in the netlist therefore
received another instance's draw, so a group run did not see the values of the full run with the
same seed. The group spreads were still random samples of each group, but the runs could not
explain a given sample, and the parts did not add up to their sum (the varactor gate bias group
gave 0.75 degrees of spread at tt against 0.27 for the generators alone).

benches/iq_groups.py now replaces each masked device by a copy of the kit's subcircuit, read
from the PDK when the script runs, in which every agauss and gauss call keeps its draw but has
its variation scaled by 1e-30. With that, the group deviations of samples 13 and 16 at slow add
up to within 0.06 degrees of the full run's deviation.
