qvco osc: wrong-mode start at BAND 0, 8 and 15, I-to-Q lead, supply power and the pair wells' current

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=0 band1=0 band2=0 band3=1 var0=0 var1=0 var2=1 icur0=1 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

* wrong-mode start, since an .ic start under uic would leave the bias nodes at zero
* and the tank would ring down before the banks come up
.param finj=2.45e9 ainj=2m tkick=6n iq_sign=-1
.include benches/kick.spice
.include benches/gate_preset.spice

* the core's devices are extracted and cannot be probed, so a bank unit copy at the same vbp, supply
* and top node gives the core current, and an rhigh copy of the common-mode resistors gives their
* value. The copies have supplies of their own, so the power figure stays the macro's.
vunits units 0 {5 + icur0 + 2*icur1 + 4*icur2}
vrepsup repvdd 0 {vdd}
evbp repgate 0 xdut.vbp 0 1
evtopi reptopi 0 xdut.xcore.vtopi 0 1
evtopq reptopq 0 xdut.xcore.vtopq 0 1
vrepi repvdd repsi 0
vrepq repvdd repsq 0
xrepi reptopi repgate repsi repvdd sg13_lv_pmos w=36u l=0.3u ng=6
xrepq reptopq repgate repsq repvdd sg13_lv_pmos w=36u l=0.3u ng=6
vrcma rcma 0 0.41
vrcmb rcmb 0 0.4
xrcm rcma rcmb 0 rhigh w=0.5u l=7.4u

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) i(vsup) v(vdd) v(units) i(vrepi) i(vrepq) i(vrcma)
save v(xdut.ip0) v(xdut.in0) v(xdut.qp0) v(xdut.qn0) v(xdut.xcore.xcorei_cm) v(xdut.xcore.xcoreq_cm)

* after the wrong-mode start the lead locks within about 30 ns and then creeps toward 90 degrees
* with a time constant near 40 ns at slow, so the runs last 120 ns for two settled windows.
* trapezoidal steps of 10 ps read the lead within 0.01 deg of gear steps of 5 ps in about 0.6 of
* the time, but the frequency 0.2 % low, so this bench prints no frequency
* band 8
alterparam finj = 2.33e9
reset
tran 10p 120n
meas tran isup avg i(vsup) from=90n to=120n
meas tran vsupply avg v(vdd) from=90n to=120n
let power = -isup*vsupply*1e3
echo "power_mw = $&power"

* well current of each pair: the tank mid-point against the well through the two resistors
let midi = (v(xdut.ip0) + v(xdut.in0))/2 - v(xdut.xcore.xcorei_cm)
let midq = (v(xdut.qp0) + v(xdut.qn0))/2 - v(xdut.xcore.xcoreq_cm)
meas tran dropi avg midi from=90n to=120n
meas tran dropq avg midq from=90n to=120n
meas tran irep avg i(vrcma) from=90n to=120n
meas tran corei avg i(vrepi) from=90n to=120n
meas tran coreq avg i(vrepq) from=90n to=120n
meas tran unitcount avg v(units) from=90n to=120n
let rcm = 0.01/abs(irep)
let welli = -2*dropi/rcm
let wellq = -2*dropq/rcm
let welli_ua = welli*1e6
let wellq_ua = wellq*1e6
let corei_ma = corei*unitcount*1e3
let coreq_ma = coreq*unitcount*1e3
let well_pct = 100*abs(welli)/abs(corei*unitcount)
let well_q_pct = 100*abs(wellq)/abs(coreq*unitcount)
if well_q_pct > well_pct
  let well_pct = well_q_pct
end
echo "well_i_ua = $&welli_ua"
echo "well_q_ua = $&wellq_ua"
echo "core_i_ma = $&corei_ma"
echo "core_q_ma = $&coreq_ma"
echo "well_pct = $&well_pct"
wrdata osc_band8.txt v(ip)-v(in) v(qp)-v(qn)

* band 0
alterparam band3 = 0
alterparam icur0 = 1
alterparam icur1 = 0
alterparam icur2 = 0
alterparam finj = 2.65e9
reset
tran 10p 120n
wrdata osc_band0.txt v(ip)-v(in) v(qp)-v(qn)

* band 15
alterparam band0 = 1
alterparam band1 = 1
alterparam band2 = 1
alterparam band3 = 1
alterparam icur0 = 0
alterparam icur1 = 0
alterparam icur2 = 1
alterparam finj = 2.13e9
reset
tran 10p 120n
wrdata osc_band15.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
