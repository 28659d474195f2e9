.subckt qvco_core ip0 in0 qp0 qn0 vbp vmir icur0 icur1 icur2 vdd vss

* i core
xcorei ip0 in0 qp0 qn0 vtopi vbp g0 g1 g2 vdd vss qvco_half
* q core, coupling gates crossed
xcoreq qp0 qn0 in0 ip0 vtopq vbp g0 g1 g2 vdd vss qvco_half

* mirror unit, a bank unit with its drain held by the bias block
xmir vmir vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8

* icur gate switches
xsw0 icur0 vbp g0 vdd vss bank_switch
xsw1 icur1 vbp g1 vdd vss bank_switch
xsw2 icur2 vbp g2 vdd vss bank_switch

.ends qvco_core


.subckt qvco_half op on cp cn top vbp g0 g1 g2 vdd vss

* current bank, m0 then icur units 1, 2, 4
* unit: 0.2 mA at tt; 48u/0.3u keeps vdsat near 0.1 V at 0.18 mA, ss 0 C, so the
* bank stays in saturation with the 0.15 V left above the stack
xb00 top vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb01 top vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb02 top vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb03 top vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb04 top vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb10 top g0 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb20 top g1 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb21 top g1 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb40 top g2 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb41 top g2 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb42 top g2 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xb43 top g2 vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8

* pmos cross-coupled pair, 4 interleaved instances a side
* 80u: the least width that still starts within 12 ns at ss, 0 C, because the
* gate capacitance of wider pairs eats the tank's top band. The n-well sits at
* the tank common mode (forward body bias of one vsg, about 0.5 V at slow) to
* take about 90 mV off vsg.
xp1a op on top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp1b op on top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp1c op on top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp1d op on top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp2a on op top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp2b on op top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp2c on op top cm sg13_lv_pmos w=20u l=0.3u ng=4
xp2d on op top cm sg13_lv_pmos w=20u l=0.3u ng=4

* common-mode tap for the n-well
xcm1 op cm vss rhigh w=0.5u l=7.4u
xcm2 on cm vss rhigh w=0.5u l=7.4u

* nmos cross-coupled pair
* 52.5u from k_n (w/l)^2 = a_p ((w/l)cpd + (w/l)cpl), a_p = k_p (w/l)p, so gm_n = gm_p;
* k_n = 216, k_p = 79 uA/V^2 at the slow current density (char bench)
xn1a op on vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn1b op on vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn1c op on vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn1d op on vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn2a on op vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn2b on op vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn2c on op vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4
xn2d on op vss vss sg13_lv_nmos w=13.12u l=0.3u ng=4

* nmos coupling pair
* 42u = 0.8 x 52.5u, so m = g_cpl/(g_mn + g_mp) = 0.4
xc1a op gcp vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc1b op gcp vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc1c op gcp vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc1d op gcp vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc2a on gcn vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc2b on gcn vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc2c on gcn vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3
xc2d on gcn vss vss sg13_lv_nmos w=10.5u l=0.3u ng=3

* coupling lag
* about 700 ohm against the coupling gates: tan(phi) near 0.8 at 2.45 GHz,
* so sin(phi) stays above m down to 2.06 GHz (about 0.56 there) and the q-leads-i mode decays
xrc1 cp gcp vss rppd w=1u l=2.4u
xrc2 cn gcn vss rppd w=1u l=2.4u

.ends qvco_half


.subckt bank_switch en vbp g vdd vss
* inverter for the transmission gate's pmos side
xi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* pass vbp when on
xt1 vbp en g vss sg13_lv_nmos w=4u l=0.13u
xt2 vbp enb g vdd sg13_lv_pmos w=8u l=0.13u
* park the gates at vdd when off
xpu g en vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bank_switch
