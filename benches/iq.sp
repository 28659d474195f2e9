qvco iq: I-to-Q error from 90 degrees at BAND 1, above the band that serves 2.60 GHz, one mismatch sample a run

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=gear reltol=1e-4

* band 1 at 0.6 V runs at 2.70 to 2.72 GHz at tt, above 2.60 GHz, with less tank capacitance
* than any band a die uses for the link, so a fixed mismatch gives a larger error than at the
* lower bands (at tt, the same four seeds gave at most 1.73 deg here and 1.25 deg at BAND 8)
.param band0=1 band1=0 band2=0 band3=0 var0=0 var1=0 var2=1 icur0=0 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.6e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 5p 65n
wrdata iq.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
