.subckt div2_load ckp ckn vdd vss itail=300u

* tail bias from the load's own ideal reference
* the clock's common mode sits near vdd - 0.2 V like the latch outputs, so the tails get only about
* 0.2 V at slow. wide tails keep them saturated there.
iref vdd nbias {itail}
xdiode nbias nbias vss vss sg13_lv_nmos w=24u l=0.5u ng=6

* master latch, tracks while ckp is high
* the hold pair is twice the track pair, so it regenerates within a half period at 2.8 GHz
xmtail mtail nbias vss vss sg13_lv_nmos w=24u l=0.5u ng=6
xmckt mtrack ckp mtail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmckh mhold ckn mtail vss sg13_lv_nmos w=8u l=0.13u ng=4
xmtp mqn sqn mtrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xmtn mq sq mtrack vss sg13_lv_nmos w=4u l=0.13u ng=2
xmhp mqn mq mhold vss sg13_lv_nmos w=8u l=0.13u ng=4
xmhn mq mqn mhold vss sg13_lv_nmos w=8u l=0.13u ng=4
xmrp vdd mq vss rppd w=1u l=5u
xmrn vdd mqn vss rppd w=1u l=5u

* slave latch, tracks while ckn is high
* its outputs feed the master crossed, which closes the divide-by-2 loop
xstail stail nbias vss vss sg13_lv_nmos w=24u l=0.5u ng=6
xsckt strack ckn stail vss sg13_lv_nmos w=8u l=0.13u ng=4
xsckh shold ckp stail vss sg13_lv_nmos w=8u l=0.13u ng=4
xstp sqn mq strack vss sg13_lv_nmos w=4u l=0.13u ng=2
xstn sq mqn strack vss sg13_lv_nmos w=4u l=0.13u ng=2
xshp sqn sq shold vss sg13_lv_nmos w=8u l=0.13u ng=4
xshn sq sqn shold vss sg13_lv_nmos w=8u l=0.13u ng=4
xsrp vdd sq vss rppd w=1u l=5u
xsrn vdd sqn vss rppd w=1u l=5u
.ends div2_load
