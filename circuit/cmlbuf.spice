.subckt cmlbuf inp inn outp outn vbn vdd vss

* input coupling
* 54 fF against the gate keeps most of the tank swing and adds about 11 fF per tank node
xcinp inp gp cap_cmim w=6u l=6u
xcinn inn gn cap_cmim w=6u l=6u

* gate bias level
* a one-unit replica of the tail and one seventh of an input device set the gate level at vgs plus
* the tail's drain voltage at every corner. the 5 k load only needs to leave the replica tail saturated.
xrbias vdd vbias vss rppd w=1u l=19u
xrepin vbias vbias rtail vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xreptail rtail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xrgp vbias gp vss rhigh w=0.5u l=7.5u
xrgn vbias gn vss rhigh w=0.5u l=7.5u

* input pair, each 7 tail units at balance
xinp outn gp tail vss sg13_lv_nmos w=8.4u l=0.13u ng=2
xinn outp gn tail vss sg13_lv_nmos w=8.4u l=0.13u ng=2

* loads
* 650 ohm gives about 0.86 Vpp differential at slow on full switching and a common mode near
* vdd - 0.2 V for the latch clocks
xrlp vdd outp vss rppd w=2u l=4.8u
xrln vdd outn vss rppd w=2u l=4.8u

* tail, 14 units of the bias block's vbn diode
xtail0 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail1 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail2 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail3 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail4 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail5 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail6 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail7 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail8 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail9 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail10 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail11 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail12 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtail13 tail vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
.ends cmlbuf
