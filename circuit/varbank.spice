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
* gate bias, about 180 k so the bias path costs little Q
xrp gp bias vss rhigh w=0.5u l=60u
xrn gn bias vss rhigh w=0.5u l=60u
.ends varbank_unit

* control switch, vtune when sel is 1 and vdd when sel is 0
.subckt varbank_switch sel vtune ctl vdd vss
xpa selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xna selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb on selb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb on selb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtn ctl on vtune vss sg13_lv_nmos w=2u l=0.13u
xtp ctl selb vtune vdd sg13_lv_pmos w=4u l=0.13u
xpark ctl on vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends varbank_switch

.subckt varbank tp tn vtune v0 v1 v2 vdd vss

* gate bias
* Two stacked diodes hold the gates between 1.03 and 1.10 V over the corners, which
* centres the large-signal C(V) in the tuning range. A bias taken from vdd itself moves
* the centre above 0.8 V at the fast corner.
xrbias vdd bias vss rhigh w=0.5u l=10u
xdu bias bias mid vss sg13_lv_nmos w=0.3u l=0.3u
xdl mid mid vss vss sg13_lv_nmos w=0.3u l=0.3u
xcbias bias vss cap_cmim w=10u l=10u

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
