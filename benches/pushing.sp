qvco pushing: frequency change against supply at BAND 8, VTUNE 0.6 V, VAR 4

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=0 band1=0 band2=0 band3=1 var0=0 var1=0 var2=1 icur0=1 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.4e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

bdiff idiff 0 v=v(ip)-v(in)

.control
save v(idiff) v(vdd)

* corner supply
tran 5p 60n
meas tran supply_a avg v(vdd) from=40n to=60n
meas tran first_a when v(idiff)=0 rise=1 td=44n
meas tran last_a when v(idiff)=0 rise=31 td=44n
let f_a = 30/(last_a - first_a)
set f_a = "$&f_a"
set supply_a = "$&supply_a"

* 40 mV toward the middle of the supply range
let supply_b = supply_a + 0.04
if supply_a > 1.2
  let supply_b = supply_a - 0.04
end
alterparam vdd = $&supply_b
reset
tran 5p 60n
meas tran supply_c avg v(vdd) from=40n to=60n
meas tran first_c when v(idiff)=0 rise=1 td=44n
meas tran last_c when v(idiff)=0 rise=31 td=44n
let f_c = 30/(last_c - first_c)

let pushing = abs(f_c - $f_a)/abs(supply_c - $supply_a)/1e6
let f_a_ghz = $f_a/1e9
let f_c_ghz = f_c/1e9
echo "f_corner_ghz = $&f_a_ghz"
echo "f_stepped_ghz = $&f_c_ghz"
echo "pushing_mhz_v = $&pushing"
.endc
.end
