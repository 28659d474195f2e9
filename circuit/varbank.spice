* switched varactor bank across the tank

* differential unit
.subckt varbank_unit tp tn ctl bias vss
* coupling mim about 4x the varactor's largest C, so the gates see most of the tank swing
xcp tp gp cap_cmim w=28u l=28u
xcn tn gn cap_cmim w=28u l=28u
* inversion-mode nmos, gate on the coupled node, source and drain on the control node.
* Each side is 54 um at 0.3 um, split into nine 3-finger devices because the kit's RF
* model charges every instance its own gate and bulk resistance, and one 54-finger
* device drops to a Q near 6 in it.
xvp1 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp2 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp3 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp4 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp5 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp6 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp7 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp8 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvp9 ctl gp ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn1 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn2 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn3 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn4 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn5 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn6 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn7 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn8 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
xvn9 ctl gn ctl vss sg13_lv_nmos w=6u l=0.3u ng=3
* gate bias, about 780 k at tt, in two parts. Below about 200 k the resistors cost the varactor Q
* (3 k gave Q 5, 25 k Q 38), and their noise on the gates at 1 MHz peaks near 1/(2 pi 1 MHz 1.3 pF),
* so they are long: 6.0 nV/sqrt(Hz) on the active gates' mean at 1 MHz at slow, 105 C, against 8.4 nV
* at 120 um and 11.3 nV at 61 um, for a gate time constant of 1.6 us at slow. One 240 um rhigh puts
* its body capacitance on the gate and costs Q and C range, so the gate side is a 60 um part.
xrp gp pm vss rhigh w=0.5u l=60u
xrpb pm bias vss rhigh w=0.5u l=180u
xrn gn nm vss rhigh w=0.5u l=60u
xrnb nm bias vss rhigh w=0.5u l=180u
.ends varbank_unit

* control switch, vtune when sel is 1 and vdd when sel is 0
.subckt varbank_switch sel vtune ctl vdd vss
xpa selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xna selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb on selb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb on selb vss vss sg13_lv_nmos w=0.5u l=0.13u
* 8u/16u: the on-resistance's noise sits on the varactors' control node, and at 2u/4u the var2
* switch set an fm term near -111 dBc/Hz at slow, 105 C
xtn ctl on vtune vss sg13_lv_nmos w=8u l=0.13u ng=2
xtp ctl selb vtune vdd sg13_lv_pmos w=16u l=0.13u ng=4
xpark ctl on vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends varbank_switch

.subckt varbank tp tn vtune v0 v1 v2 iref bias vdd vss

* gate bias
* aimed at 6 nV/sqrt(Hz) or less at 1 MHz on the active gates' mean at slow, 105 C (an FM term near
* -115 dBc/Hz at 423 MHz/V), and at under 0.05 V of line movement per volt of vdd

* gate bias level
* an iref copy into rppd, about 0.38 V at every corner. The copy is 3 um long so that its drain
* voltage, which follows vdd, moves its current little. The switch matches the bias block's.
xlevelsw levels vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlevel ref iref levels vdd sg13_lv_pmos w=4u l=3u ng=1
xlevelr ref vss vss rppd w=0.5u l=150u
xlevelf ref reff vss rhigh w=0.5u l=300u
xlevelc reff vss cap_cmim w=60u l=60u

* follower current, 50 uA
* the pmos pair runs in weak inversion so that it stays saturated 0.13 V below vdd at slow, and the
* diode's gate is filtered to vdd so that the mirror chain's noise stays off the gates
xmirrorsw mirrors vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmirror nref iref mirrors vdd sg13_lv_pmos w=4u l=1u ng=1
xnref nref nref vss vss sg13_lv_nmos w=2u l=2u ng=1
xnsink pref nref vss vss sg13_lv_nmos w=2u l=2u ng=1
xpref pref pref vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xpreff pref preff vss rhigh w=0.5u l=300u
xprefc preff vdd cap_cmim w=60u l=60u
xsource bias preff vdd vdd sg13_lv_pmos w=64u l=1u ng=16

* follower, the gate bias line one source-gate voltage above the level: 0.94, 0.90 and 0.82 V at
* slow, tt and fast. Its well is on its source. About 1.9 k (1.9 mV for a 1 uA load) against the
* gate resistors' 49 k in parallel. The line is a port that the macro joins to the other bank's
* line, so the two followers share it.
xfollow vss reff bias bias sg13_lv_pmos w=40u l=1u ng=8
xcbias bias vss cap_cmim w=20u l=20u

* control switches
xs0 v0 vtune c0 vdd vss varbank_switch
xs1 v1 vtune c1 vdd vss varbank_switch
xs2 v2 vtune c2 vdd vss varbank_switch

* fixed unit
xuf tp tn vtune bias vss varbank_unit

* var 0
xu0 tp tn c0 bias vss varbank_unit

* var 1
xu1a tp tn c1 bias vss varbank_unit
xu1b tp tn c1 bias vss varbank_unit

* var 2
xu2a tp tn c2 bias vss varbank_unit
xu2b tp tn c2 bias vss varbank_unit
xu2c tp tn c2 bias vss varbank_unit
xu2d tp tn c2 bias vss varbank_unit

.ends varbank
