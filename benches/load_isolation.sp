qvco load isolation: macro supply power at BAND 8 with the latch tails at 300 uA and at 600 uA

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=0 band1=0 band2=0 band3=1 var0=0 var1=0 var2=1 icur0=1 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.33e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice

.control
save i(vsup) v(vdd)
tran 10p 30n
meas tran isup_nominal avg i(vsup) from=15n to=30n
meas tran vsupply avg v(vdd) from=15n to=30n
let power_mw = -isup_nominal*vsupply*1e3
echo "power_nominal_mw = $&power_mw"
* a reset starts a new plot, so the first figure is carried in a variable
set nominal = "$&isup_nominal"

alterparam load_itail = 600u
reset
tran 10p 30n
meas tran isup_doubled avg i(vsup) from=15n to=30n

let delta = abs(isup_doubled/$nominal - 1)*100
echo "power_delta_pct = $&delta"
.endc
.end
