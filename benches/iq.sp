qvco iq: I-to-Q error from 90 degrees at BAND 0, at or above 2.60 GHz at every corner, one mismatch sample a run

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

* band 0, var 4 at 0.6 V: the least band capacitance, above the link range at tt and slow (band 1
* at 0.6 V sat at 2.56 GHz at fast, below 2.60 GHz, and was left). This point does not bound the
* error over the link range: the worst error of the samples can be larger at the lower tuning
* voltages where the link frequencies lock (design review Q4)
.param band0=0 band1=0 band2=0 band3=0 var0=0 var1=0 var2=1 icur0=1 icur1=0 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.6e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)

* trapezoidal steps of 10 ps read the error within 0.003 deg of gear steps of 5 ps in 0.6 of the
* time (2.020 against 2.018 deg at slow, seed 16, and 1.287 against 1.285 deg at fast, seed 13),
* but the frequency 0.2 % low, so the post prints no frequency
tran 10p 65n
wrdata iq.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
