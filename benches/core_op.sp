qvco core operating point: bank headroom, core and n-well current, g_mn, g_mp, g_cpl and m at the balanced point, gate bias line joint

.include circuit/qvco.spice
.include benches/loads/div2_load.spice

.param band0=0 band1=0 band2=0 band3=1 var0=0 var1=0 var2=1 icur0=1 icur1=1 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

* probe for the joint of the two banks' gate bias lines, off until the second operating point
ijoin 0 xdut.xvari.reff dc 0

.control
let gate_i = 0
let gate_q = 0
op
let vsd = v(vdd) - v(xdut.xcore.vtopi)
let unit = @n.xdut.xcore.xcorei.xb00.nsg13_lv_pmos[ids]
let mirror = @n.xdut.xcore.xmir.nsg13_lv_pmos[ids]

* core current through the i core's pmos pair, and its n-well current, forward biased by the tank common mode
let pair = @n.xdut.xcore.xcorei.xp1a.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1b.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1c.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1d.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1e.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1f.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1g.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp1h.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2a.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2b.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2c.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2d.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2e.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2f.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2g.nsg13_lv_pmos[ids] + @n.xdut.xcore.xcorei.xp2h.nsg13_lv_pmos[ids]
let well = @n.xdut.xcore.xcorei.xp1a.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1b.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1c.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1d.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1e.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1f.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1g.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp1h.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2a.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2b.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2c.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2d.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2e.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2f.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2g.nsg13_lv_pmos[ibe] + @n.xdut.xcore.xcorei.xp2h.nsg13_lv_pmos[ibe]
let core = abs(pair)*1e3
let well_ua = abs(well)*1e6
let well_pct = 100*abs(well)/abs(pair)
* a bank unit is three quarters of one mirror device
let mismatch = (unit/(0.75*mirror) - 1)*100

* one side of the i core, eight instances each
let gmn = @n.xdut.xcore.xcorei.xn1a.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1b.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1c.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1d.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1e.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1f.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1g.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xn1h.nsg13_lv_nmos[gm]
let gmp = @n.xdut.xcore.xcorei.xp1a.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1b.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1c.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1d.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1e.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1f.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1g.nsg13_lv_pmos[gm] + @n.xdut.xcore.xcorei.xp1h.nsg13_lv_pmos[gm]
let gcpl = @n.xdut.xcore.xcorei.xc1a.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1b.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1c.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1d.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1e.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1f.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1g.nsg13_lv_nmos[gm] + @n.xdut.xcore.xcorei.xc1h.nsg13_lv_nmos[gm]
let m = gcpl/(gmn + gmp)
let gmn_ms = gmn*1e3
let gmp_ms = gmp*1e3
let gcpl_ms = gcpl*1e3
let cm = v(xdut.ip0)
echo "bank_vsd_v = $&vsd"
echo "core_ma = $&core"
echo "well_ua = $&well_ua"
echo "well_pct = $&well_pct"
echo "bank_mirror_err_pct = $&mismatch"
echo "gmn_ms = $&gmn_ms"
echo "gmp_ms = $&gmp_ms"
echo "gcpl_ms = $&gcpl_ms"
echo "m = $&m"
echo "tank_cm_v = $&cm"

* the two banks' followers share the joined gate bias line
let follow_i = @n.xdut.xvari.xfollow.nsg13_lv_pmos[ids]
let follow_q = @n.xdut.xvarq.xfollow.nsg13_lv_pmos[ids]
let share = follow_i/(follow_i + follow_q)
echo "gate_line_share = $&share"

* joint: 10 nA into the i bank's filtered level moves the q bank's gates as far as its own
let gate_i = v(xdut.xvari.xuf.gp)
let gate_q = v(xdut.xvarq.xuf.gp)
alter ijoin dc = 10n
op
let join = (v(xdut.xvarq.xuf.gp) - gate_q)/(v(xdut.xvari.xuf.gp) - gate_i)
echo "gate_line_join = $&join"
.endc
.end
