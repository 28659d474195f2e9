Start-up kick left on in the macro
==================================

The bias block's start-up kick pulls VBP down until a sense device, a scaled copy of a bank unit,
carries its reference current. The sense device was drawn as 2 um by 0.5 um for a 24 um by 0.5 um
bank unit. The core's bank unit is 48 um by 0.3 um, so at the final VBP the sense device carried
about a third of its reference, the NOR gate never released the kick, and the mirror unit ran at
312 uA instead of 200 uA at tt (7.0 mA supply current at the operating point).

The sense device is now 4 um by 0.3 um, one twelfth of the bank unit as before. The mirror unit
carries 201 uA at tt and the macro draws 5.2 mA at the operating point.
