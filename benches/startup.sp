qvco startup: EN 50% to 90% of the final buffer amplitude from tank noise, BAND 15 and BAND 0

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=1 band1=1 band2=1 band3=1 var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=1
.param vtune_v=0.6 en_start=0 ten=2n
.include benches/fixture.spice

* tank noise seed, seeded and repeatable: 2 uA rms held for 20 ps is 2*(2 uA)^2*20 ps
* = 1.6e-22 A^2/Hz one-sided at low frequency, the order of the .noise density across a
* tank at the balanced point (3.2e-22 A^2/Hz printed by the pnoise bench at slow, 105 C).
* The hold sets a breakpoint at every change, so it is 20 ps, which keeps the density within about 1 % up to
* 2.8 GHz (sinc squared).
inoisei xdut.ip0 xdut.in0 dc 0 trrandom(2 20p 0 2u)
inoiseq xdut.qp0 xdut.qn0 dc 0 trrandom(2 20p 0 2u)

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) v(xdut.vbp)

* lowest band
tran 10p 50n
meas tran vbp_final avg v(xdut.vbp) from=40n to=50n
let vbp_high = 1.01*vbp_final
let vbp_low = 0.99*vbp_final
meas tran t_high when v(xdut.vbp)=vbp_high fall=last
meas tran t_low when v(xdut.vbp)=vbp_low rise=last from=2n
let settle = t_high
if t_low > t_high
  let settle = t_low
end
let vbp_settle = (settle - 2.025e-9)*1e9
echo "vbp_settle_ns = $&vbp_settle"
wrdata startup_band15.txt v(ip)-v(in) v(qp)-v(qn)

* highest band
alterparam band0 = 0
alterparam band1 = 0
alterparam band2 = 0
alterparam band3 = 0
alterparam icur0 = 1
alterparam icur1 = 0
alterparam icur2 = 0
reset
tran 10p 50n
wrdata startup_band0.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
