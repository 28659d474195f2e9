* gate preset: the varactor gates settle with a time constant of about 1.6 us at slow, longer than
* a bench can run, so between tpreset_on and tpreset_off each gate is pulled to its bias line by its own
* cycle average and then let go. The benches then read the state the gates settle to. A preset_offset
* other than 0 sets the gates that far off their line instead.
.param tpreset_on=10n tpreset_off=35n preset_scale=1 preset_offset=0
vpreset preset 0 pwl(0 0 {tpreset_on} 0 {tpreset_on+1n} {preset_scale} {tpreset_off} {preset_scale} {tpreset_off+2n} 0)

* the copy loads nothing, and two 0.5 ns poles leave under 2% of the carrier in the average
.subckt gate_hold gate line preset gm=0.5m
ecopy copy 0 gate 0 1
rfirst copy first 500
cfirst first 0 1p
rsecond first average 500
csecond average 0 1p
bhold 0 gate i = {gm}*v(preset)*(v(line)+{preset_offset}-v(average))
.ends gate_hold

* i bank
xholdi_uf_gp xdut.xvari.xuf.gp xdut.vgate preset gate_hold
xholdi_uf_gn xdut.xvari.xuf.gn xdut.vgate preset gate_hold
xholdi_u0_gp xdut.xvari.xu0.gp xdut.vgate preset gate_hold
xholdi_u0_gn xdut.xvari.xu0.gn xdut.vgate preset gate_hold
xholdi_u1a_gp xdut.xvari.xu1a.gp xdut.vgate preset gate_hold
xholdi_u1a_gn xdut.xvari.xu1a.gn xdut.vgate preset gate_hold
xholdi_u1b_gp xdut.xvari.xu1b.gp xdut.vgate preset gate_hold
xholdi_u1b_gn xdut.xvari.xu1b.gn xdut.vgate preset gate_hold
xholdi_u2a_gp xdut.xvari.xu2a.gp xdut.vgate preset gate_hold
xholdi_u2a_gn xdut.xvari.xu2a.gn xdut.vgate preset gate_hold
xholdi_u2b_gp xdut.xvari.xu2b.gp xdut.vgate preset gate_hold
xholdi_u2b_gn xdut.xvari.xu2b.gn xdut.vgate preset gate_hold
xholdi_u2c_gp xdut.xvari.xu2c.gp xdut.vgate preset gate_hold
xholdi_u2c_gn xdut.xvari.xu2c.gn xdut.vgate preset gate_hold
xholdi_u2d_gp xdut.xvari.xu2d.gp xdut.vgate preset gate_hold
xholdi_u2d_gn xdut.xvari.xu2d.gn xdut.vgate preset gate_hold

* q bank
xholdq_uf_gp xdut.xvarq.xuf.gp xdut.vgate preset gate_hold
xholdq_uf_gn xdut.xvarq.xuf.gn xdut.vgate preset gate_hold
xholdq_u0_gp xdut.xvarq.xu0.gp xdut.vgate preset gate_hold
xholdq_u0_gn xdut.xvarq.xu0.gn xdut.vgate preset gate_hold
xholdq_u1a_gp xdut.xvarq.xu1a.gp xdut.vgate preset gate_hold
xholdq_u1a_gn xdut.xvarq.xu1a.gn xdut.vgate preset gate_hold
xholdq_u1b_gp xdut.xvarq.xu1b.gp xdut.vgate preset gate_hold
xholdq_u1b_gn xdut.xvarq.xu1b.gn xdut.vgate preset gate_hold
xholdq_u2a_gp xdut.xvarq.xu2a.gp xdut.vgate preset gate_hold
xholdq_u2a_gn xdut.xvarq.xu2a.gn xdut.vgate preset gate_hold
xholdq_u2b_gp xdut.xvarq.xu2b.gp xdut.vgate preset gate_hold
xholdq_u2b_gn xdut.xvarq.xu2b.gn xdut.vgate preset gate_hold
xholdq_u2c_gp xdut.xvarq.xu2c.gp xdut.vgate preset gate_hold
xholdq_u2c_gn xdut.xvarq.xu2c.gn xdut.vgate preset gate_hold
xholdq_u2d_gp xdut.xvarq.xu2d.gp xdut.vgate preset gate_hold
xholdq_u2d_gn xdut.xvarq.xu2d.gn xdut.vgate preset gate_hold
