qvco cover: BAND 15 at 0.2 V and BAND 0 at 1.0 V, VAR 4, coverage before trim

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=1 band1=1 band2=1 band3=1 var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=1
.param vtune_v=0.2 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.05e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)

* lowest band, lowest tune
tran 4p 65n
wrdata cover_low.txt v(ip)-v(in) v(qp)-v(qn)

* highest band, highest tune
alterparam band0 = 0
alterparam band1 = 0
alterparam band2 = 0
alterparam band3 = 0
alterparam icur0 = 1
alterparam icur1 = 0
alterparam icur2 = 0
alterparam vtune_v = 1.0
alterparam finj = 2.85e9
reset
tran 4p 65n
wrdata cover_high.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
