osc runs past the time limit on the extracted core
==================================================

The first CI run with the drawn core (commit 8407b4c) left the function, function_tt, power and
settling rows with no value. The osc testbench had not finished after 30 minutes at any corner,
which is the default limit of a run, so signoff stopped it.

The extracted core has one device a finger (463 against 147 in the schematic) and about 180
wiring capacitors, and a whole-macro transient costs about 1.5 times its schematic time. osc
simulates three 120 ns starts in one deck, which took 22 minutes at slow on the schematic and
about 38 minutes extracted. The startup testbench took 26 minutes at slow.

osc and startup now carry ``minutes = 60``. The CI run of commit 40837ab finished both (osc 37 to
38 minutes a corner, startup 31 minutes) and every row printed its figure.
