varbank: large-signal differential C against VTUNE for VAR 0, 4 and 7

.param vcm=0.5 vtune=0.6 code=4
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
.option method=gear reltol=1e-4

* supply
vsup vdd 0 {vdd}

* tank drive, 0.4 V per side in antiphase
vtp sp 0 dc {vcm} sin({vcm} 0.4 2.45e9)
vtn sn 0 dc {vcm} sin({vcm} -0.4 2.45e9)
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

xbank tp tn vtune v0 v1 v2 vdd 0 varbank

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
if ok[4] = 1
  echo "i_vdd_ua = $&ivdd"
end
.endc

.end
