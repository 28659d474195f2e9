.subckt bias iref en vbp vmir vbn vdd vss

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* iref diode and copies
* the diode's drain sits one resistor drop above its gate so that its source-drain voltage comes near
* the copies', which see the nmos cascode gate. series devices that stay on match the enable switch.
* the buffer reference is switched at its drain, so that enable kicks no charge into the iref line.
xref refd iref refsw vdd sg13_lv_pmos w=16u l=1u ng=4
xrefres refd iref vss rppd w=1u l=7.5u
xrefsw refsw vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcopyn ncas iref copynsw vdd sg13_lv_pmos w=16u l=1u ng=4
xcopynsw copynsw vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcopyb copybsw iref copybs vdd sg13_lv_pmos w=16u l=1u ng=4
xcopybs copybs vss vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcopybsw vbn enb copybsw vdd sg13_lv_pmos w=4u l=0.13u ng=1

* nmos reference, self-biased wide-swing cascode
* the resistor drop sets the bottom devices' drain near 0.15 V on both sides, so the 4 x sink matches
* the diode although vbp sits anywhere from 0.3 to 0.7 V. the reference stays biased while disabled
* and only the switch in the sink's drain opens, because charging these gates at enable would add
* several ns to the settling of vbp.
xnres ncas nline vss rppd w=1u l=12u
xncasr nbot ncas nline vss sg13_lv_nmos w=4u l=0.5u ng=1
xndiode nbot nline vss vss sg13_lv_nmos w=4u l=1u ng=1

* buffer tail reference, unit of the cmlbuf tails
xbdiode vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xboff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* mirror unit sink, 4 x iref
xsinkc0 sinksw ncas sink0 vss sg13_lv_nmos w=4u l=0.5u ng=1
xsink0 sink0 nline vss vss sg13_lv_nmos w=4u l=1u ng=1
xsinkc1 sinksw ncas sink1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xsink1 sink1 nline vss vss sg13_lv_nmos w=4u l=1u ng=1
xsinkc2 sinksw ncas sink2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xsink2 sink2 nline vss vss sg13_lv_nmos w=4u l=1u ng=1
xsinkc3 sinksw ncas sink3 vss sg13_lv_nmos w=4u l=0.5u ng=1
xsink3 sink3 nline vss vss sg13_lv_nmos w=4u l=1u ng=1
xsinksw vbp en sinksw vss sg13_lv_nmos w=8u l=0.13u ng=2

* mirror unit drain, one resistor drop below its gate
* the bank units sit at 0.2 to 0.4 V source-drain once the core oscillates. 1.25 k at 200 uA holds
* the mirror unit near that instead of at its own vsg, without a loop on the core's top node (an
* earlier replica loop on the i core's top node loaded one core only and settled for tens of ns).
xlevel vmir vbp vss rppd w=1u l=4.5u

* park vbp at vdd while disabled
xpark vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* start-up kick
* vbp starts at vdd and the 200 uA sink alone would take over 10 ns to slew the banks' gates. the kick
* device pulls vbp down until the sense device, a scaled copy of the bank unit, carries its sink current,
* which happens slightly above vbp's final value, and the mirror loop settles the rest.
xsense sense vbp vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1
xssink sense nline ssinksw vss sg13_lv_nmos w=1u l=1u ng=1
xssinksw ssinksw en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsclr sense enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnorp1 norm sense vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorp2 kick enb norm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnorn1 kick sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnorn2 kick enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xkick vbp kick vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends bias
