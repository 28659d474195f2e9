bias block: enable settling, mirror accuracy and current

.include benches/loads/core_standin.spice
.option method=gear reltol=1e-4

* supplies
vbias vddb 0 {vdd}
vcore vddc 0 {vdd}

* enable driver, 50 ps edge at 2 ns through 200 ohm
ven endrv 0 pwl(0 0 2n 0 2.05n {vdd})
ren endrv en 200

* iref pin: the chip's sink with its output resistance and the pin capacitance
* the sink gate filters (corner near 16 kHz) hold vbp against an iref step for tens of microseconds,
* so iref is held constant: a 10 % step moved vbp by 14 uV within 20 ns
iref iref 0 {50u*iref_scale}
rref iref 0 1meg
cref iref 0 300f

xbias iref en vbp vmirb vbn vddb 0 bias
vimir vmir vmirb 0
xcore vbp vmir vtop vddc 0 core_standin

* the core's ripple on its top node at twice the oscillation frequency
iripple vtop 0 sin(0 0.5m 4.9g 2n)

* corner values as node voltages for the measurements
vscale scale 0 {iref_scale}

* buffer tail load on vbn, two buffers
xtail0 tail0 vbn 0 0 sg13_lv_nmos w=56u l=0.5u ng=14
xtail1 tail1 vbn 0 0 sg13_lv_nmos w=56u l=0.5u ng=14
vtail0 tail0 0 0.3
vtail1 tail1 0 0.3

.control
save en vbp vmir vtop vbn scale vddb i(vbias) i(vcore) i(vimir) i(vtail0)
tran 5p 32n

* corner values
meas tran supply find v(vddb) at=1n
meas tran kscale find v(scale) at=1n
let half = supply/2
* four mirror devices of 200 uA at typical
let iunit = 800u*kscale

* disabled state, before the enable edge
meas tran vbp_off find v(vbp) at=1.9n
meas tran vbn_off find v(vbn) at=1.9n
meas tran ioff avg i(vbias) from=1.5n to=1.9n

* settled state
meas tran ten when v(en)=$&half rise=1
meas tran vbpfinal avg v(vbp) from=26n to=31n
meas tran imir avg i(vimir) from=26n to=31n
meas tran icore avg i(vcore) from=26n to=31n
meas tran ibias avg i(vbias) from=26n to=31n
meas tran vmirav avg v(vmir) from=26n to=31n
meas tran vtopav avg v(vtop) from=26n to=31n
meas tran itail avg i(vtail0) from=26n to=31n
meas tran vbnav avg v(vbn) from=26n to=31n
meas tran vbpripple pp v(vbp) from=26n to=31n

* last exit from the 1 % band
let band = abs(v(vbp) - vbpfinal) - 0.01*vbpfinal
meas tran tlast when band=0 cross=last from=2n to=31n

let vbp_settle_ns = (tlast - ten)*1e9
let ibank = -(icore + imir)/2
let imir_err_pct = 100*(imir/iunit - 1)
* a bank unit is three quarters of one mirror device
let bank_unit_err_pct = 100*(ibank/(12*0.75*imir/4) - 1)
let ibias_total = -ibias + imir
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vbp_final_v = $&vbpfinal"
let vbp_ripple_mv = vbpripple*1e3
echo "vbp_ripple_mv = $&vbp_ripple_mv"
let imir_ua = imir*1e6
echo "imir_ua = $&imir_ua"
echo "imir_err_pct = $&imir_err_pct"
let vmir_minus_vtop_mv = (vmirav - vtopav)*1e3
echo "vmir_minus_vtop_mv = $&vmir_minus_vtop_mv"
let bank_ma_per_core = ibank*1e3
echo "bank_ma_per_core = $&bank_ma_per_core"
echo "bank_unit_err_pct = $&bank_unit_err_pct"
let bias_total_ma = ibias_total*1e3
echo "bias_total_ma = $&bias_total_ma"
let tail_ua_per_buffer = -itail*1e6
echo "tail_ua_per_buffer = $&tail_ua_per_buffer"
echo "vbn_v = $&vbnav"
echo "vbp_off_v = $&vbp_off"
echo "vbn_off_v = $&vbn_off"
let bias_off_ua = -ioff*1e6
echo "bias_off_ua = $&bias_off_ua"
.endc
.end
