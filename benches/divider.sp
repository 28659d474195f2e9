cml divide-by-2 latch pair under a sine clock

.include benches/loads/div2_load.spice
.option method=gear reltol=1e-4

vload vddload 0 {vdd}

* clocks: the buffer's swing (0.8 Vpp differential) and a reduced one (0.5 Vpp), at the buffer's
* output common mode, through the buffer's 650 ohm load resistance
.param cm={vdd-0.2}
vf1p c1p 0 sin({cm} 0.2 2.15g 0 0 0)
vf1n c1n 0 sin({cm} 0.2 2.15g 0 0 180)
vf2p c2p 0 sin({cm} 0.2 2.80g 0 0 0)
vf2n c2n 0 sin({cm} 0.2 2.80g 0 0 180)
vf3p c3p 0 sin({cm} 0.125 2.15g 0 0 0)
vf3n c3n 0 sin({cm} 0.125 2.15g 0 0 180)
vf4p c4p 0 sin({cm} 0.125 2.80g 0 0 0)
vf4n c4n 0 sin({cm} 0.125 2.80g 0 0 180)
r1p c1p k1p 650
r1n c1n k1n 650
r2p c2p k2p 650
r2n c2n k2n 650
r3p c3p k3p 650
r3n c3n k3n 650
r4p c4p k4p 650
r4n c4n k4n 650

xdiv1 k1p k1n vddload 0 div2_load
xdiv2 k2p k2n vddload 0 div2_load
xdiv3 k3p k3n vddload 0 div2_load
xdiv4 k4p k4n vddload 0 div2_load

* the latch loop has a balanced operating point that it leaves only by noise, so each divider is
* started by a short differential current into its output
ik1 xdiv1.sq xdiv1.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
ik2 xdiv2.sq xdiv2.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
ik3 xdiv3.sq xdiv3.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
ik4 xdiv4.sq xdiv4.sqn pulse(0 100u 0.1n 20p 20p 100p 1)

.control
save xdiv1.sq xdiv1.sqn xdiv2.sq xdiv2.sqn xdiv3.sq xdiv3.sqn xdiv4.sq xdiv4.sqn
tran 2p 20n

* output period from differential zero crossings, 10 output cycles after 4 ns
let out1 = v(xdiv1.sq) - v(xdiv1.sqn)
let out2 = v(xdiv2.sq) - v(xdiv2.sqn)
let out3 = v(xdiv3.sq) - v(xdiv3.sqn)
let out4 = v(xdiv4.sq) - v(xdiv4.sqn)
meas tran a1 when out1=0 rise=1 from=4n
meas tran b1 when out1=0 rise=11 from=4n
meas tran a2 when out2=0 rise=1 from=4n
meas tran b2 when out2=0 rise=11 from=4n
meas tran a3 when out3=0 rise=1 from=4n
meas tran b3 when out3=0 rise=11 from=4n
meas tran a4 when out4=0 rise=1 from=4n
meas tran b4 when out4=0 rise=11 from=4n
meas tran swing1 pp out1 from=10n to=20n
meas tran swing2 pp out2 from=10n to=20n
meas tran swing3 pp out3 from=10n to=20n
meas tran swing4 pp out4 from=10n to=20n

let ratio_215 = (b1 - a1)/10*2.15e9
let ratio_280 = (b2 - a2)/10*2.80e9
let ratio_215_05vpp = (b3 - a3)/10*2.15e9
let ratio_280_05vpp = (b4 - a4)/10*2.80e9
echo "ratio_215 = $&ratio_215"
echo "ratio_280 = $&ratio_280"
echo "ratio_215_05vpp = $&ratio_215_05vpp"
echo "ratio_280_05vpp = $&ratio_280_05vpp"
echo "out_vpp_215 = $&swing1"
echo "out_vpp_280 = $&swing2"
echo "out_vpp_215_05vpp = $&swing3"
echo "out_vpp_280_05vpp = $&swing4"
.endc
.end
