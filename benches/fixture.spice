* macro with its chip-side sources and latch loads; the deck sets the .params

vsup vdd 0 {vdd}
vload vddl 0 {vdd}

xdut vdd 0 vtune iref en b0 b1 b2 b3 v0 v1 v2 c0 c1 c2 ip in qp qn qvco

* chip bias sinks iref
iiref iref 0 {50u*iref_scale}
riref iref 0 1meg
ciref iref 0 200f

* loop filter on vtune
vtunes vtunes 0 {vtune_v}
rtune vtunes vtune 2k
ctune vtune 0 5p

* fuse pins through driver resistance
vb0 b0s 0 {band0*vdd}
vb1 b1s 0 {band1*vdd}
vb2 b2s 0 {band2*vdd}
vb3 b3s 0 {band3*vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vv0 v0s 0 {var0*vdd}
vv1 v1s 0 {var1*vdd}
vv2 v2s 0 {var2*vdd}
rv0 v0s v0 1k
rv1 v1s v1 1k
rv2 v2s v2 1k
vc0 c0s 0 {icur0*vdd}
vc1 c1s 0 {icur1*vdd}
vc2 c2s 0 {icur2*vdd}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k

* enable, 50 ps edge at ten
ven ens 0 pwl(0 {en_start*vdd} {ten} {en_start*vdd} {ten+50p} {vdd})
ren ens en 1k

* divider latch pairs on their own supply
.param load_itail=300u
xloadi ip in vddl 0 div2_load itail={load_itail}
xloadq qp qn vddl 0 div2_load itail={load_itail}

* each divider has a balanced state that no simulated noise leaves, so both are
* started the same way by a short current into their slave outputs
ikloadi xloadi.sq xloadi.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
ikloadq xloadq.sq xloadq.sqn pulse(0 100u 0.1n 20p 20p 100p 1)
