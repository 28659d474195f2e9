qvco osc: wrong-mode start at BAND 0, 8 and 15, I-to-Q lead, frequency and supply power

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=gear reltol=1e-4

.param band0=0 band1=0 band2=0 band3=1 var0=0 var1=0 var2=1 icur0=0 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

* wrong-mode start, since an .ic start under uic would leave the bias nodes at zero
* and the tank would ring down before the banks come up
.param finj=2.45e9 ainj=2m tkick=6n iq_sign=-1
.include benches/kick.spice
.include benches/gate_preset.spice

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn) i(vsup) v(vdd)

* after the wrong-mode start the lead locks within about 30 ns and then creeps toward 90 degrees
* with a time constant near 40 ns at slow, so the runs last 120 ns for two settled windows
* band 8
alterparam finj = 2.33e9
reset
tran 5p 120n
meas tran isup avg i(vsup) from=90n to=120n
meas tran vsupply avg v(vdd) from=90n to=120n
let power = -isup*vsupply*1e3
echo "power_mw = $&power"
wrdata osc_band8.txt v(ip)-v(in) v(qp)-v(qn)

* band 0
alterparam band3 = 0
alterparam icur0 = 1
alterparam icur1 = 0
alterparam icur2 = 0
alterparam finj = 2.65e9
reset
tran 5p 120n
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
tran 5p 120n
wrdata osc_band15.txt v(ip)-v(in) v(qp)-v(qn)
.endc
.end
