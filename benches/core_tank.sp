qvco core_tank: the core alone with two lumped tanks of kit capacitors, wrong-mode start, I-to-Q lead

.include circuit/qvco_core.spice
.include circuit/ind_q10.spice
.option method=trap reltol=1e-4

vsup vdd 0 {vdd}

xdut ip0 in0 qp0 qn0 vbp vmir c0 c1 c2 vdd 0 qvco_core

* mirror unit as a diode, fed 16 x iref like the bias block's sink
rdiode vmir vbp 100
isink vmir 0 {16*50u*iref_scale}
cbp vbp 0 2p

* icur 2, the code of the bands near 2.45 GHz
vc0 c0s 0 0
vc1 c1s 0 {vdd}
vc2 c2s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k

* tanks: about 1.35 pF a node puts them near 2.45 GHz with the core's own load
xli ip0 in0 ind_q10
xcip ip0 0 cap_cmim w=30u l=30u
xcin in0 0 cap_cmim w=30u l=30u
xlq qp0 qn0 ind_q10
xcqp qp0 0 cap_cmim w=30u l=30u
xcqn qn0 0 cap_cmim w=30u l=30u

* wrong-mode start: both tanks driven with Q leading until 6 ns, then released
vwin win 0 pwl(0 1 6n 1 7n 0)
binji ip0 in0 i = 2m*v(win)*sin(2*3.14159265*2.45e9*time)
binjq qp0 qn0 i = 2m*v(win)*cos(2*3.14159265*2.45e9*time)

.control
set wr_singlescale
set wr_vecnames
save v(ip0) v(in0) v(qp0) v(qn0)
tran 10p 120n
wrdata core_tank.txt v(ip0)-v(in0) v(qp0)-v(qn0)
.endc
.end
