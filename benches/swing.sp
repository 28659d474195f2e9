qvco swing: differential Vpp at both buffer outputs into the latch loads, BAND 0 and BAND 15

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=0 band1=0 band2=0 band3=0 var0=0 var1=0 var2=1 icur0=1 icur1=0 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.65e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(xdut.ip0) v(xdut.in0) v(xdut.qp0) v(xdut.qn0)

* highest band
tran 10p 65n
wrdata swing_band0.txt v(ip)-v(in) v(qp)-v(qn)
wrdata tank_band0.txt v(xdut.ip0)-v(xdut.in0) v(xdut.qp0)-v(xdut.qn0)

* lowest band
alterparam band0 = 1
alterparam band1 = 1
alterparam band2 = 1
alterparam band3 = 1
alterparam icur0 = 0
alterparam icur1 = 0
alterparam icur2 = 1
alterparam finj = 2.13e9
reset
tran 10p 65n
wrdata swing_band15.txt v(ip)-v(in) v(qp)-v(qn)
wrdata tank_band15.txt v(xdut.ip0)-v(xdut.in0) v(xdut.qp0)-v(xdut.qn0)
.endc
.end
