capbank: differential C and Q at 2.45 GHz for every BAND code

.param code=0
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* supply
vsup vdd 0 {vdd}

* tank nodes at 0.5 V common mode, 1 V differential test signal
vcm cm 0 0.5
vtp tp cm dc 0 ac 0.5
vtn tn cm dc 0 ac -0.5

* fuse drivers, 1 k each
vb0 s0 0 {vdd*bit0}
vb1 s1 0 {vdd*bit1}
vb2 s2 0 {vdd*bit2}
vb3 s3 0 {vdd*bit3}
rb0 s0 b0 1k
rb1 s1 b1 1k
rb2 s2 b2 1k
rb3 s3 b3 1k

xbank tp tn b0 b1 b2 b3 vdd 0 capbank

.control
set noaskquit
let omega=2*pi*2.45e9
let cband=vector(16)
let qband=vector(16)
let k=0
while k < 16
  alterparam code=$&k
  reset
  ac lin 1 2.45e9 2.45e9
  let y=-i(vtp)
  let cband[k]=imag(y)/omega*1e15
  let qband[k]=imag(y)/real(y)
  set kk="$&k"
  let c=cband[k]
  let q=qband[k]
  echo "c_band{$kk}_ff = $&c"
  echo "q_band{$kk} = $&q"
  let k=k+1
end

* steps
let lsb=(cband[15]-cband[0])/15
let stepmin=1e9
let stepmax=-1e9
let k=1
while k < 16
  let step=cband[k]-cband[k-1]
  if step < stepmin
    let stepmin=step
  end
  if step > stepmax
    let stepmax=step
  end
  let k=k+1
end
let ratio=stepmax/stepmin
let qmin=vecmin(qband)
let coff=cband[0]
echo "c_off_ff = $&coff"
echo "lsb_ff = $&lsb"
echo "step_min_ff = $&stepmin"
echo "step_max_ff = $&stepmax"
echo "step_ratio_worst = $&ratio"
echo "q_min = $&qmin"
.endc

.end
