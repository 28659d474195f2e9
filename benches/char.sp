core device characterisation: k_n, k_p at the core current density, coupled width from the equal-gm condition, stack voltage against length

* design point at ss, 1.08 V, 0 C: 1.62 mA a core, 0.81 mA in each pmos at the
* balanced point, split between the coupled and coupling nmos in the ratio of
* their widths (r = w_cpl/w_cpd)
.param lcore=0.3u wunit=10u

* pmos with its n-well on the common-mode tap, as in the core
* (the pmos model reports vgs as a positive magnitude)
xp dp dp sp dp sg13_lv_pmos w={wunit} l={lcore} ng=2
vsp sp 0 {vdd}
ibp dp 0 100u

xn dn dn 0 0 sg13_lv_nmos w={wunit} l={lcore} ng=2
ibn vdd dn 100u

.control
let wp = 80e-6
let lc = 0.3e-6
let ratio = 0.8
let ip = 0.81e-3
let wunit = 10e-6

* k from gm^2 = 2 k (w/l) i at the pmos density
let ipunit = ip*wunit/wp
alter ibp dc = ipunit
op
setplot const
let gmp = @n.xp.nsg13_lv_pmos[gm]
let kp = gmp*gmp/(2*ipunit*wunit/lc)
let vsgp = @n.xp.nsg13_lv_pmos[vgs]

* solve k_n x^2 = a_p (1 + r) x for the coupled width, k_n at its own density
let inmos = ip/(1 + ratio)
let wn = wp
let kn = 0
let pass = 0
while pass < 6
  let inunit = inmos*wunit/wn
  alter ibn dc = inunit
  op
  setplot const
  let gmn = @n.xn.nsg13_lv_nmos[gm]
  let kn = gmn*gmn/(2*inunit*wunit/lc)
  let wn = kp*(wp/lc)*(1 + ratio)/kn*lc
  let pass = pass + 1
end
let inunit = inmos*wunit/wn
alter ibn dc = inunit
op
setplot const
let vgsn = @n.xn.nsg13_lv_nmos[vgs]
let kp_ua = kp*1e6
let kn_ua = kn*1e6
let wn_um = wn*1e6
let wc_um = wn_um*ratio
let stack = vgsn + vsgp
echo "kp_ua_v2 = $&kp_ua"
echo "kn_ua_v2 = $&kn_ua"
echo "wn_eq9_um = $&wn_um"
echo "wc_eq9_um = $&wc_um"
echo "vsg_p = $&vsgp"
echo "vgs_n = $&vgsn"
echo "stack_v = $&stack"

* stack against length, same w/l and current
alterparam lcore = 0.5u
alterparam wunit = 16.67u
reset
alter ibp dc = ipunit
alter ibn dc = inunit
op
setplot const
let sum = @n.xn.nsg13_lv_nmos[vgs] + @n.xp.nsg13_lv_pmos[vgs]
echo "stack_l05 = $&sum"

alterparam lcore = 1.0u
alterparam wunit = 33.33u
reset
alter ibp dc = ipunit
alter ibn dc = inunit
op
setplot const
let sum = @n.xn.nsg13_lv_nmos[vgs] + @n.xp.nsg13_lv_pmos[vgs]
echo "stack_l10 = $&sum"

alterparam lcore = 2.0u
alterparam wunit = 66.67u
reset
alter ibp dc = ipunit
alter ibn dc = inunit
op
setplot const
let sum = @n.xn.nsg13_lv_nmos[vgs] + @n.xp.nsg13_lv_pmos[vgs]
echo "stack_l20 = $&sum"

alterparam lcore = 4.0u
alterparam wunit = 133.3u
reset
alter ibp dc = ipunit
alter ibn dc = inunit
op
setplot const
let sum = @n.xn.nsg13_lv_nmos[vgs] + @n.xp.nsg13_lv_pmos[vgs]
echo "stack_l40 = $&sum"
.endc
.end
