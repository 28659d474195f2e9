* lumped tank inductor, ideal elements as the specification gives it
* 3.8 nH puts band 0 at 1.0 V near 2.85 GHz with the banks and pairs as drawn
* series r for q = 10 at 2.45 GHz with the shunt c counted, so r_p falls as f^2
.subckt ind_q10 a b
.param ldiff=3.8n cshunt=10f wq={2*3.14159265*2.45e9}
.param rseries={(wq*ldiff - wq*cshunt*(wq*ldiff)**2)/10}
l1 a mid {ldiff}
r1 mid b {rseries}
c1 a b {cshunt}
.ends ind_q10
