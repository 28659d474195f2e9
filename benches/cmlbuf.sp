cml buffer into the divider latch pair

.include benches/loads/div2_load.spice
.option method=gear reltol=1e-4

* buffer and load supplies
vbuf vddbuf 0 {vdd}
vload vddload 0 {vdd}

* tail reference, the bias block's vbn diode at iref
iref vddbuf vbn {50u*iref_scale}
xvbn vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1

* tank stand-in: 0.3 V peak per side, the smallest tank swing, around 0.5 V through 100 ohm
vlo_p slo_p 0 sin(0.5 0.3 2.15g 0 0 0)
vlo_n slo_n 0 sin(0.5 0.3 2.15g 0 0 180)
rlo_p slo_p tlo_p 100
rlo_n slo_n tlo_n 100
vhi_p shi_p 0 sin(0.5 0.3 2.80g 0 0 0)
vhi_n shi_n 0 sin(0.5 0.3 2.80g 0 0 180)
rhi_p shi_p thi_p 100
rhi_n shi_n thi_n 100

xbuflo tlo_p tlo_n olo_p olo_n vbn vddbuf 0 cmlbuf
xbufhi thi_p thi_n ohi_p ohi_n vbn vddbuf 0 cmlbuf
xloadlo olo_p olo_n vddload 0 div2_load
xloadhi ohi_p ohi_n vddload 0 div2_load

* corner value as a node voltage for the measurements
vscale scale 0 {iref_scale}

* each load is started by a short differential current, since its balanced state is an equilibrium
iklo xloadlo.sq xloadlo.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
ikhi xloadhi.sq xloadhi.sqn pulse(0 100u 0.1n 20p 20p 100p 1)

* input capacitance probe at 2.45 GHz on a third buffer
vac_p tac_p 0 dc 0.5 ac 1
vac_n tac_n 0 dc 0.5
xbufac tac_p tac_n oac_p oac_n vbn vddbuf 0 cmlbuf
xloadac oac_p oac_n vddload 0 div2_load

.control
save scale olo_p olo_n ohi_p ohi_n xbuflo.tail xbuflo.vbias i(vbuf) i(vac_p) xloadlo.sq xloadlo.sqn xloadhi.sq xloadhi.sqn

tran 2p 12n
meas tran iall avg i(vbuf) from=6n to=12n
let dlo = v(olo_p) - v(olo_n)
let dhi = v(ohi_p) - v(ohi_n)
meas tran lomax max dlo from=8n to=12n
meas tran lomin min dlo from=8n to=12n
meas tran himax max dhi from=8n to=12n
meas tran himin min dhi from=8n to=12n
meas tran locm avg v(olo_p) from=8n to=12n
meas tran hicm avg v(ohi_p) from=8n to=12n
meas tran kscale find v(scale) at=1n
meas tran vtail avg xbuflo.tail from=8n to=12n
meas tran vgate avg xbuflo.vbias from=8n to=12n

let vpp_215 = lomax - lomin
let vpp_280 = himax - himin
let ibuf_ma = (-iall - 50u*kscale)/3*1e3
let out_cm_215 = locm
let out_cm_280 = hicm
echo "vpp_215 = $&vpp_215"
echo "vpp_280 = $&vpp_280"
echo "ibuf_ma = $&ibuf_ma"
echo "out_cm_215_v = $&out_cm_215"
echo "out_cm_280_v = $&out_cm_280"

* small-signal input capacitance of one side, other side held
ac lin 3 2.4g 2.5g
let cin_ff = -imag(i(vac_p))/(2*pi*frequency)*1e15
meas ac cin find cin_ff at=2.45g
echo "cin_ff = $&cin"
.endc
.end
