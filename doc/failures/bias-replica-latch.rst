Bias replica loop latched in triode
===================================

The bias block holds the mirror unit's drain (vmir) at the filtered core top node (vtop), so that
the mirror unit and the bank units see the same source-drain voltage. A first replica set vmir with
an NMOS follower from vtop and a PMOS cascode. The follower's vgs and the cascode's vsg did not track
over the corners, and vmir sat 30 to 90 mV above vtop.

That offset turned the replica into a latch at the slow corner. A lower vbp raises the bank current
and vtop, which raises vmir and lowers the mirror unit's source-drain voltage. With the banks near
triode the mirror unit then reads less current than a bank unit, the sink pulls vbp further down,
and the bench settled with vbp at 0.15 V, 2.9 mA per core instead of 2.3 mA and the bank units 33 %
above the mirror unit.

The follower was replaced by a PMOS replica diode of the cascode, fed from vtop through the ripple
filter. It runs at twice the cascode's current density, so that in a static run with vtop at
vdd - 0.3 V vmir sits 11, 62 and 93 mV below vtop at slow, tt and fast. With the core's ripple on
vtop the bias testbench reads vmir within 25 mV of vtop, no latch, and the bank units within 0.3 %
of the mirror unit at all three corners.

The loop from vbp through the banks and vtop back to vmir still has positive gain, about 13 times
the bank unit's output conductance times the top node's resistance. It stays well below 1 only
while the banks are saturated. The 24 um by 0.5 um unit at 200 uA needs about 0.3 V source-drain
voltage for that, more than the 0.15 V that the core budget allows.

Later change: the replica loop was removed. The mirror unit's drain now sits one resistor drop
(rppd, about 1.25 kohm) below VBP, so no path runs from the core's top node back into the bias, and
the positive-gain loop described above no longer exists. The bias bench and core_op read the bank
units against the mirror unit with this level shift.
