* qvco macro: leaves wired per the port table

.subckt qvco vdd vss vtune iref en band0 band1 band2 band3 var0 var1 var2 icur0 icur1 icur2 ip in qp qn

xcore ip0 in0 qp0 qn0 vbp vmir icur0 icur1 icur2 vdd vss qvco_core
xbias iref en vbp vmir vbn vdd vss bias

* both varactor banks drive one gate bias line, so a generator's offset moves the two tanks
* alike instead of setting their frequencies apart, which was the largest i/q error term

* i tank
xli ip0 in0 ind_q10
xbandi ip0 in0 band0 band1 band2 band3 vdd vss capbank
xvari ip0 in0 vtune var0 var1 var2 iref vgate vdd vss varbank

* q tank
xlq qp0 qn0 ind_q10
xbandq qp0 qn0 band0 band1 band2 band3 vdd vss capbank
xvarq qp0 qn0 vtune var0 var1 var2 iref vgate vdd vss varbank

* buffers
xbufi ip0 in0 ip in vbn vdd vss cmlbuf
xbufq qp0 qn0 qp qn vbn vdd vss cmlbuf

* estimated wire loads of the wiring between the cells
* the drawn core's own wiring comes with its extracted netlist, so none of these is inside it.
* each stays until the wiring that it stands for is drawn.
* tank nodes: core edge to inductor, banks and buffer, about 150 um of wide metal each
xwip ip0 vss cparasitic c=25f
xwin in0 vss cparasitic c=25f
xwqp qp0 vss cparasitic c=25f
xwqn qn0 vss cparasitic c=25f
xwi ip0 in0 cparasitic c=5f
xwq qp0 qn0 cparasitic c=5f
* bias lines across the macro
xwbp vbp vss cparasitic c=60f
xwbn vbn vss cparasitic c=40f
xwtune vtune vss cparasitic c=40f
* buffer outputs to the macro's edge
xwop ip vss cparasitic c=15f
xwon in vss cparasitic c=15f
xwoq qp vss cparasitic c=15f
xwoqn qn vss cparasitic c=15f
* varactor gate bias line joining the two banks
xwgate vgate vss cparasitic c=20f

.ends qvco
