Bias nodes kicked at enable
===========================

VBP falls by about 0.7 V within 2 ns of enable, driven by the start-up kick. In the first cuts of
the bias block this edge pulled two high-impedance nodes away from their operating points, and
both then recovered far more slowly than VBP itself.

The cascode gate (vc) was left floating while disabled and coupled to 0.87 V, later to -0.6 V
through the 48 um cascode's gate capacitance. Its 3 uA replica current needed tens of ns to bring
it back. It is now pulled to VSS while disabled, held by a 150 fF capacitor and driven by a 27 uA
replica, which limits the dip to about -0.2 V.

The NMOS reference line (nline) was switched off while disabled and had to charge the sink gates
at enable, and the source switches of the copies kicked charge into the IREF line. Its diode,
32 um by 2 um with copies of the same size, drove about 3 pF through the 4 kohm drain resistor with
a time constant near 15 ns. The NMOS reference now stays biased while disabled (45 uA more in the
off state), the sink and the buffer reference are switched at their drains, and the IREF diode and
copies are 16 um by 1 um with a 2 kohm drain resistor.

These changes brought the settling of VBP to its 1 % band from 29 ns to 21 ns at slow, 17.6 ns at
tt and 15.6 ns at fast, still against 8 ns. At 8 ns VBP is about 8 % below its final value. The
remaining tail comes from the cascode gate, which follows vtop through the ripple filter and the
replica device, and from the replica loop through the banks and vtop. This is open.

Later change: with the replica loop and its cascode-gate replica removed (see the note on the
bias replica loop), the slow tail is no longer the replica. The startup bench at slow still reads
VBP settling to 1 % after 20.4 ns, because VBP returns only once the core current has settled with
the oscillation amplitude; the row vbp_settling stays listed.
