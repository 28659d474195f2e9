varbank: large-signal differential C against VTUNE for VAR 0, 4 and 7, gate bias level, supply rejection and noise

.param vcm=0.5 vtune=0.6 code=4 drive=0.4
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.option method=gear reltol=1e-4

* supply
vsup vdd 0 dc {vdd} ac 1

* iref line as the bias block holds it
xrefsw refsw 0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xref refd iref refsw vdd sg13_lv_pmos w=16u l=1u ng=4
xrefres refd iref 0 rppd w=1u l=7.5u
iiref iref 0 {50u*iref_scale}

* tank drive, 0.4 V per side in antiphase
vtp sp 0 dc {vcm} sin({vcm} {drive} 2.45e9)
vtn sn 0 dc {vcm} sin({vcm} {-drive} 2.45e9)
rtp sp tp 1
rtn sn tn 1

* loop filter
vtune sv 0 {vtune}
rtune sv vtune 5k
ctune vtune 0 10p

* fuse drivers, 1 k each
vv0 s0 0 {vdd*bit0}
vv1 s1 0 {vdd*bit1}
vv2 s2 0 {vdd*bit2}
rv0 s0 v0 1k
rv1 s1 v1 1k
rv2 s2 v2 1k

xbank tp tn vtune v0 v1 v2 iref line vdd 0 varbank

* the other tank's bank shares the gate bias line as in the macro, its tank nodes held
vpeer peer 0 {vcm}
xpeer peer peer vtune v0 v1 v2 iref line vdd 0 varbank
xwline line 0 cparasitic c=20f

* load step on the gate bias line, used by the last transient only
iload line 0 pulse(0 1u 200n 1n 1n 400n 2u)

* mean of the ten active gates at VAR 4
bgates gates 0 v=(v(xbank.xuf.gp)+v(xbank.xuf.gn)+v(xbank.xu2a.gp)+v(xbank.xu2a.gn)+v(xbank.xu2b.gp)+v(xbank.xu2b.gn)+v(xbank.xu2c.gp)+v(xbank.xu2c.gn)+v(xbank.xu2d.gp)+v(xbank.xu2d.gn))/10

.control
set noaskquit
let f0=2.45e9
let omega=2*pi*f0
let cvar=vector(9)
let gvar=vector(9)
let ok=vector(9)
let codes=vector(3)
let codes[0]=0
let codes[1]=4
let codes[2]=7
let tunes=vector(3)
let tunes[0]=0.2
let tunes[1]=0.6
let tunes[2]=1.0
let ivdd=0
let level=0
let gates_a=0
let first=vector(16)
let iref_a=0
let supply_a=0
let supply_b=0
let n=0
let i=0
while i < 3
  let j=0
  while j < 3
    let code=codes[i]
    let vt=tunes[j]
    alterparam code=$&code
    alterparam vtune=$&vt
    reset

* 12 cycles to settle, then 8 cycles measured
    tran 6.37755p 8.163265306n 4.897959184n 6.37755p
    if length(time) > 100
      linearize
      let vd=v(tp)-v(tn)
      let id=-i(vtp)
      let vre=2*mean(vd*cos(omega*time))
      let vim=2*mean(vd*sin(omega*time))
      let ire=2*mean(id*cos(omega*time))
      let iim=2*mean(id*sin(omega*time))
      let den=vre*vre+vim*vim
      let yre=(ire*vre+iim*vim)/den
      let yim=(iim*vre-ire*vim)/den
* vd runs as sine, so the capacitive current is the cosine part
      let cvar[n]=-yim/omega*1e15
      let gvar[n]=yre
      let ok[n]=1
      if i = 1
        if j = 1
          let ivdd=-mean(i(vsup))*1e6
        end
      end
    end
    let n=n+1
    let j=j+1
  end
  let i=i+1
end

* figures
let i=0
while i < 3
  let code=codes[i]
  set cc="$&code"
  let a=cvar[3*i]
  let b=cvar[3*i+1]
  let c=cvar[3*i+2]
  if ok[3*i] = 1
    echo "c_var{$cc}_v02_ff = $&a"
  end
  if ok[3*i+1] = 1
    echo "c_var{$cc}_v06_ff = $&b"
    let q=b*1e-15*omega/gvar[3*i+1]
    echo "q_var{$cc}_v06 = $&q"
  end
  if ok[3*i+2] = 1
    echo "c_var{$cc}_v10_ff = $&c"
  end
  if ok[3*i]+ok[3*i+2] = 2
    let slope=(a-c)/0.8
    echo "dcdv_var{$cc}_ff_per_v = $&slope"
  end
  let i=i+1
end

* the fixed unit alone is an eighth of VAR 7, the rest of VAR 0 is the parked units
if ok[2]+ok[8] = 2
  let parked=cvar[2]-cvar[8]/8
  echo "c_parked_ff = $&parked"
end
* supply current of both banks on the shared line, the peer's tank nodes held
if ok[4] = 1
  echo "i_vdd_ua = $&ivdd"
end

* gate bias at VAR 4, 0.6 V, tank nodes and VTUNE held
alterparam code=4
alterparam vtune=0.6
reset
alter rtune = 1m
op
let level = v(line)
echo "gate_level_v = $&level"
let headroom = v(vdd) - level
echo "source_headroom_v = $&headroom"
let gates_a = v(gates)
let offset = 0
let first = vector(16)
let k = 0
foreach unit xuf xu0 xu1a xu1b xu2a xu2b xu2c xu2d
  foreach side gp gn
    let first[k] = v(xbank.{$unit}.{$side})
    let offset = max(offset, abs(first[k] - level))
    let k = k + 1
  end
end
let offset_mv = offset*1e3
echo "gate_offset_mv = $&offset_mv"

* dc path of every gate: iref 10% up moves the line, and each gate must follow it, so a gate that
* floats or returns to another net tracks near zero
let iref_a = @iiref[dc]
let iref_b = 1.1*iref_a
alter iiref dc = $&iref_b
op
let tracking = 1
let k = 0
foreach unit xuf xu0 xu1a xu1b xu2a xu2b xu2c xu2d
  foreach side gp gn
    let tracking = min(tracking, (v(xbank.{$unit}.{$side}) - first[k])/(v(line) - level))
    let k = k + 1
  end
end
echo "gate_tracking = $&tracking"
alter iiref dc = $&iref_a

* supply rejection, 40 mV toward the middle of the supply range
let supply_a = v(vdd)
let supply_b = supply_a + 0.04
if supply_a > 1.2
  let supply_b = supply_a - 0.04
end
alter vsup dc = $&supply_b
op
let rejection = (v(gates) - gates_a)/(supply_b - supply_a)
echo "gate_supply_v_per_v = $&rejection"
alter vsup dc = $&supply_a
ac lin 1 1meg 1meg
let ripple = abs(v(gates))
echo "gate_ripple_1mhz_v_per_v = $&ripple"

* noise on the gates' mean, a datasheet figure for the FM term of phase noise
noise v(gates) vsup lin 1 1meg 1meg
let gate_noise = onoise_spectrum*1e9
echo "gate_noise_nv = $&gate_noise"

* bias line with no stimulus for 200 ns, then 1 uA drawn from it for 400 ns
alterparam drive=0
reset
alter rtune = 1m
tran 0.2n 1u
meas tran line_idle_pp pp v(line) from=10n to=200n
meas tran line_idle avg v(line) from=150n to=200n
meas tran line_loaded_pp pp v(line) from=500n to=600n
meas tran line_loaded avg v(line) from=550n to=600n
meas tran line_released_pp pp v(line) from=900n to=1u
let load_step = (line_idle - line_loaded)*1e3
echo "line_load_step_mv = $&load_step"
.endc

.end
