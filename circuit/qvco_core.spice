.subckt qvco_core ip0 in0 qp0 qn0 vbp vmir icur0 icur1 icur2 vdd vss

* i core
xcorei ip0 in0 qp0 qn0 vtopi vbp g0 g1 g2 vdd vss qvco_half
* q core, coupling gates crossed
xcoreq qp0 qn0 in0 ip0 vtopq vbp g0 g1 g2 vdd vss qvco_half

* mirror unit, four devices with their drains held by the bias block
xmir vmir vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xmir2 vmir vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xmir3 vmir vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8
xmir4 vmir vbp vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8

* icur gate switches
* the on-resistance noise of a switch drives all its units' gates, so the widths follow the unit
* count. at 4u/8u for every bit the icur 4 switch was half of the top nodes' fm noise.
xsw0 icur0 vbp g0 vdd vss bank_switch wn=8u wp=16u ngn=2 ngp=4
xsw1 icur1 vbp g1 vdd vss bank_switch wn=16u wp=32u ngn=4 ngp=8
xsw2 icur2 vbp g2 vdd vss bank_switch wn=32u wp=64u ngn=8 ngp=16

.ends qvco_core


.subckt qvco_half op on cp cn top vbp g0 g1 g2 vdd vss

* current bank, m0 then icur units 1, 2, 4
* unit: 36u/0.3u, three quarters of the mirror unit, 0.15 mA at tt. At 0.2 mA a unit the stack
* pushed twelve units into triode at ss, 0 C even while oscillating, and the codes no longer set
* the current.
xb00 top vbp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb01 top vbp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb02 top vbp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb03 top vbp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb04 top vbp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb10 top g0 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb20 top g1 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb21 top g1 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb40 top g2 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb41 top g2 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb42 top g2 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6
xb43 top g2 vdd vdd sg13_lv_pmos w=36u l=0.3u ng=6

* pmos cross-coupled pair, 8 interleaved instances a side
* every pair is split into 8 instances because the kit draws each instance's length error
* whole, and the average of 8 halves that part of the I/Q error against 4
* 100u, with the nmos pairs scaled alike: the lower vsg leaves the bank more headroom at
* ss, 0 C, and wider pairs would take more than the 3 % of BAND 0's frequency that this
* costs. The n-well sits at the tank common mode (forward body bias of one vsg, about
* 0.5 V at slow) to take about 90 mV off vsg.
xp1a op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1b op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1c op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1d op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1e op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1f op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1g op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp1h op on top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2a on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2b on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2c on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2d on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2e on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2f on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2g on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2
xp2h on op top cm sg13_lv_pmos w=12.5u l=0.3u ng=2

* common-mode tap for the n-well
xcm1 op cm vss rhigh w=0.5u l=7.4u
xcm2 on cm vss rhigh w=0.5u l=7.4u

* nmos cross-coupled pair
* 65.6u from k_n (w/l)^2 = a_p ((w/l)cpd + (w/l)cpl), a_p = k_p (w/l)p, so gm_n = gm_p;
* k_n = 216, k_p = 79 uA/V^2 at the slow current density (char bench)
xn1a op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1b op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1c op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1d op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1e op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1f op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1g op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn1h op on vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2a on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2b on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2c on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2d on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2e on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2f on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2g on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2
xn2h on op vss vss sg13_lv_nmos w=8.2u l=0.3u ng=2

* nmos coupling pair
* 52.5u = 0.8 x 65.6u, so m = g_cpl/(g_mn + g_mp) = 0.4
xc1a op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1b op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1c op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1d op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1e op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1f op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1g op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc1h op gcp vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2a on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2b on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2c on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2d on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2e on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2f on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2g on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2
xc2h on gcn vss vss sg13_lv_nmos w=6.56u l=0.3u ng=2

* coupling lag
* about 700 ohm against the coupling gates: tan(phi) near 0.8 at 2.45 GHz,
* so sin(phi) stays above m down to 2.06 GHz (about 0.56 there) and the q-leads-i mode decays.
* 2 um wide for half the mismatch of a 1 um part (0.3 deg of i/q error in the worst sample), and
* 5.04 um long for the same 687 ohm, as the contact resistance falls with width
xrc1 cp gcp vss rppd w=2u l=5.04u
xrc2 cn gcn vss rppd w=2u l=5.04u

.ends qvco_half


.subckt bank_switch en vbp g vdd vss wn=4u wp=8u ngn=1 ngp=2
* inverter for the transmission gate's pmos side
xi1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
* pass vbp when on
xt1 vbp en g vss sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xt2 vbp enb g vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
* park the gates at vdd when off
xpu g en vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bank_switch
