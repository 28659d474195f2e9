Larger buffer input pair and the lead drift
===========================================

The buffers' input pairs were doubled to eight instances of 4.2u/0.26u a side, with 200 fF input
MIMs and a replica of 4.8u, to halve the pair's offset, which had set about 0.8 degrees of the I/Q
error in the worst sample at slow. On its own the buffer bench was better at every corner (0.89
against 0.87 Vpp at 2.80 GHz at slow), the tank load rose from about 26 to 51 fF per node, and
coverage and swing stayed met at slow and fast.

In the iq testbench at slow (``signoff sim signoff/qvco.toml iq --corner slow,fast --samples 20``,
schematic), 4 of the 20 runs were void because the lead moved by more than 0.05 degrees between the
windows at 41 and 61 ns (0.087 degrees at most, against 0.018 before the change). A copy of the run
folder of sample 1 with the earlier buffer read 0.021 degrees, so the drift came with the buffer.
The runs that were not void gave 1.26 degrees at most at slow and 1.35 at fast.

The cause was not found. The gate resistors' time constant doubled to about 5 ns, which alone does
not explain a tail of tens of nanoseconds. The change was taken back, and the iq testbench was not
lengthened for it, because 100 ns runs would add about ten minutes to CI for a gain of a few tenths
of a degree.
