* start-up drive: both tanks are driven in quadrature at about full amplitude until
* tkick, then released, so a run starts from the chosen phase sequence instead of
* from noise; iq_sign = 1 gives I leading Q, -1 the wrong mode
vwin win 0 pwl(0 1 {tkick} 1 {tkick+1n} 0)
binji xdut.ip0 xdut.in0 i = {ainj}*v(win)*sin(2*3.14159265*{finj}*time)
binjq xdut.qp0 xdut.qn0 i = {-iq_sign*ainj}*v(win)*cos(2*3.14159265*{finj}*time)
