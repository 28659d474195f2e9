qvco settle: frequency and varactor gate offset over microseconds at BAND 15, VTUNE 0.2 V, VAR 4

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=gear reltol=1e-4

* preset_scale 1 runs the cover bench's own start (EN high, quadrature kick, gate preset). With 0 the
* gates are left to settle, and enable_step 1 raises EN at 2 ns from the disabled state instead.
.param enable_step=0 run_length=2u
.csparam run_length={run_length}

.param band0=1 band1=1 band2=1 band3=1 var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=1
.param vtune_v=0.2 en_start={1-enable_step} ten={2n*enable_step}
.include benches/fixture.spice

* with enable_step 1 the kick lasts until the bias is up
.param finj=2.05e9 ainj=2m tkick={6n + 14n*enable_step} iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice
.param preset_scale=0

bdiff idiff 0 v=v(ip)-v(in)
bgates gates 0 v=(v(xdut.xvari.xuf.gp)+v(xdut.xvari.xuf.gn)+v(xdut.xvari.xu2a.gp)+v(xdut.xvari.xu2a.gn)+v(xdut.xvari.xu2b.gp)+v(xdut.xvari.xu2b.gn)+v(xdut.xvari.xu2c.gp)+v(xdut.xvari.xu2c.gn)+v(xdut.xvari.xu2d.gp)+v(xdut.xvari.xu2d.gn))/10

.control
save v(idiff) v(gates) v(xdut.vgate)
tran 5p $&run_length

* frequency over 25 cycles from every 50 ns, with the active gates' mean against their line over
* the same cycles, printed only where both crossings of the window were found in this run
let f_last = 0
let start = 45e-9
let stop = run_length - 15e-9
while start < stop
  meas tran first when v(idiff)=0 rise=1 td=$&start
  meas tran last when v(idiff)=0 rise=26 td=$&start
  if first > start
    if last > first
      let f = 25/(last - first)/1e9
      let middle = (first + last)/2*1e9
      meas tran gates_avg avg v(gates) from=$&first to=$&last
      meas tran line_avg avg v(xdut.vgate) from=$&first to=$&last
      let offset_mv = (gates_avg - line_avg)*1e3
      let line_v = line_avg
      echo "window $&middle ns f_ghz $&f offset_mv $&offset_mv line_v $&line_v"
      let f_last = f
    end
  end
  let start = start + 50e-9
end
if f_last > 0
  echo "f_end_ghz = $&f_last"
end
.endc
.end
