tank inductor q at 2.45 GHz
xl a 0 ind_q10
iac 0 a dc 0 ac 1
.control
ac lin 3 2.15e9 2.75e9
let z = v(a)
let q = imag(z)/real(z)
let lh = imag(z)/(2*pi*real(frequency))*1e9
let q215 = q[0]
let q245 = q[1]
let q275 = q[2]
let l245 = lh[1]
echo "q_215 = $&q215"
echo "q_245 = $&q245"
echo "q_275 = $&q275"
echo "l_245_nh = $&l245"
.endc
.end
