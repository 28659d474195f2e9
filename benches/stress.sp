qvco stress: peak voltage across the thin-oxide devices, BAND 0 and BAND 15 at 0.2 V tune

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=0 band1=0 band2=0 band3=0 var0=0 var1=0 var2=1 icur0=1 icur1=0 icur2=0
.param vtune_v=0.2 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.75e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

* Only nets that stay once qvco_core is extracted are used: its ports and the nets one level
* inside it. The pmos pair's n-well and the coupling gates lie deeper, so they are bounded by
* the nets that drive them through resistors (the n-well by the tank's mid level, each coupling
* gate by its driving tank node).

.control
set wr_singlescale

foreach band 0 15
  if $band eq 15
    alterparam band0 = 1
    alterparam band1 = 1
    alterparam band2 = 1
    alterparam band3 = 1
    alterparam icur0 = 0
    alterparam icur1 = 0
    alterparam icur2 = 1
    alterparam finj = 2.1e9
    reset
  end

  * steady state only, after the start-up drive and the gate preset have gone
  tran 10p 50n 38n

  * band switches, gate against both switch nodes and the substrate
  let vswitch = 0
  foreach t i q
    set units = ( xu0 xu1a xu2a xu3a )
    let k = 0
    while k lt 4
      set bit = "$&k"
      let j = k + 1
      set unitpos = "$&j"
      set unit = xdut.xband{$t}.$units[$unitpos]
      let gate = v(xdut.xband{$t}.g{$bit})
      let sp = v({$unit}.sp)
      let sn = v({$unit}.sn)
      let peak = vecmax(abs(gate - sp))
      let peak = vecmax(abs(gate - sn)) gt peak ? vecmax(abs(gate - sn)) : peak
      let peak = vecmax(abs(sp - sn)) gt peak ? vecmax(abs(sp - sn)) : peak
      let peak = vecmax(abs(sp)) gt peak ? vecmax(abs(sp)) : peak
      let peak = vecmax(abs(sn)) gt peak ? vecmax(abs(sn)) : peak
      let peak = vecmax(abs(gate)) gt peak ? vecmax(abs(gate)) : peak
      let vswitch = peak gt vswitch ? peak : vswitch
      let k = k + 1
    end
  end

  * varactors, gate against the control node and the substrate
  let vvaractor = 0
  set varunits = ( xuf xu0 xu1a xu2a )
  foreach t i q
    let k = 0
    while k lt 4
      let j = k + 1
      set unitpos = "$&j"
      set unit = xdut.xvar{$t}.$varunits[$unitpos]
      if k eq 0
        let control = v(vtune)
      else
        let bit = k - 1
        set bitname = "$&bit"
        let control = v(xdut.xvar{$t}.c{$bitname})
      end
      let gp = v({$unit}.gp)
      let gn = v({$unit}.gn)
      let peak = vecmax(abs(gp - control))
      let peak = vecmax(abs(gn - control)) gt peak ? vecmax(abs(gn - control)) : peak
      let peak = vecmax(abs(gp)) gt peak ? vecmax(abs(gp)) : peak
      let peak = vecmax(abs(gn)) gt peak ? vecmax(abs(gn)) : peak
      let peak = vecmax(abs(control)) gt peak ? vecmax(abs(control)) : peak
      let vvaractor = peak gt vvaractor ? peak : vvaractor
      let k = k + 1
    end
  end

  * cross-coupled pairs and coupling pairs of both cores
  let vcross = 0
  let vcoupling = 0
  * the q core's coupling gates are driven crossed
  set plusdrivers = ( qp0 in0 )
  set minusdrivers = ( qn0 ip0 )
  set core = 1
  foreach t i q
    let op = v(xdut.{$t}p0)
    let on = v(xdut.{$t}n0)
    let cp = v(xdut.$plusdrivers[$core])
    let cn = v(xdut.$minusdrivers[$core])
    set core = 2
    let top = v(xdut.xcore.vtop{$t})
    let mid = (op + on)/2

    * nmos pair: gate-drain, drain and gate to source and substrate
    let peak = vecmax(abs(op - on))
    let peak = vecmax(abs(op)) gt peak ? vecmax(abs(op)) : peak
    let peak = vecmax(abs(on)) gt peak ? vecmax(abs(on)) : peak

    * pmos pair, n-well bounded by the range of the tank's mid level
    let peak = vecmax(abs(top - op)) gt peak ? vecmax(abs(top - op)) : peak
    let peak = vecmax(abs(top - on)) gt peak ? vecmax(abs(top - on)) : peak
    let well = vecmax(top) - vecmin(mid)
    let peak = well gt peak ? well : peak
    let well = vecmax(mid) - vecmin(top)
    let peak = well gt peak ? well : peak
    let well = vecmax(op) - vecmin(mid)
    let peak = well gt peak ? well : peak
    let well = vecmax(mid) - vecmin(op)
    let peak = well gt peak ? well : peak
    let well = vecmax(on) - vecmin(mid)
    let peak = well gt peak ? well : peak
    let well = vecmax(mid) - vecmin(on)
    let peak = well gt peak ? well : peak
    let vcross = peak gt vcross ? peak : vcross

    * coupling pair, each gate bounded by the range of its driving node
    let peak = vecmax(cp) - vecmin(op)
    let bound = vecmax(op) - vecmin(cp)
    let peak = bound gt peak ? bound : peak
    let bound = vecmax(cn) - vecmin(on)
    let peak = bound gt peak ? bound : peak
    let bound = vecmax(on) - vecmin(cn)
    let peak = bound gt peak ? bound : peak
    let bound = vecmax(abs(cp))
    let peak = bound gt peak ? bound : peak
    let bound = vecmax(abs(cn))
    let peak = bound gt peak ? bound : peak
    let vcoupling = peak gt vcoupling ? peak : vcoupling
  end

  * buffer inputs, both sides against the shared tail
  let vbuffer = 0
  foreach t i q
    let gp = v(xdut.xbuf{$t}.gp)
    let gn = v(xdut.xbuf{$t}.gn)
    let tail = v(xdut.xbuf{$t}.tail)
    let outp = v({$t}p)
    let outn = v({$t}n)
    let peak = vecmax(abs(gp - outn))
    let peak = vecmax(abs(gn - outp)) gt peak ? vecmax(abs(gn - outp)) : peak
    let peak = vecmax(abs(gp - tail)) gt peak ? vecmax(abs(gp - tail)) : peak
    let peak = vecmax(abs(gn - tail)) gt peak ? vecmax(abs(gn - tail)) : peak
    let peak = vecmax(abs(outp - tail)) gt peak ? vecmax(abs(outp - tail)) : peak
    let peak = vecmax(abs(outn - tail)) gt peak ? vecmax(abs(outn - tail)) : peak
    let peak = vecmax(abs(outp)) gt peak ? vecmax(abs(outp)) : peak
    let peak = vecmax(abs(outn)) gt peak ? vecmax(abs(outn)) : peak
    let peak = vecmax(abs(gp)) gt peak ? vecmax(abs(gp)) : peak
    let peak = vecmax(abs(gn)) gt peak ? vecmax(abs(gn)) : peak
    let vbuffer = peak gt vbuffer ? peak : vbuffer
  end

  * bank switches and bank units; the switches' inverter outputs lie between the rails
  let supply = v(vdd)
  let vbp = v(xdut.vbp)
  let vbankswitch = vecmax(abs(supply))
  let vbank = 0
  foreach k 0 1 2
    let control = v(c{$k})
    let gate = v(xdut.xcore.g{$k})
    let peak = vecmax(abs(vbp - control))
    let peak = vecmax(abs(vbp - gate)) gt peak ? vecmax(abs(vbp - gate)) : peak
    let peak = vecmax(abs(control - gate)) gt peak ? vecmax(abs(control - gate)) : peak
    let peak = vecmax(abs(supply - gate)) gt peak ? vecmax(abs(supply - gate)) : peak
    let peak = vecmax(abs(supply - control)) gt peak ? vecmax(abs(supply - control)) : peak
    let peak = vecmax(abs(control)) gt peak ? vecmax(abs(control)) : peak
    let vbankswitch = peak gt vbankswitch ? peak : vbankswitch
    foreach t i q
      let top = v(xdut.xcore.vtop{$t})
      let peak = vecmax(abs(gate - top))
      let peak = vecmax(abs(supply - top)) gt peak ? vecmax(abs(supply - top)) : peak
      let peak = vecmax(abs(vbp - top)) gt peak ? vecmax(abs(vbp - top)) : peak
      let vbank = peak gt vbank ? peak : vbank
    end
  end

  echo "vmax_switch_band{$band}_v = $&vswitch"
  echo "vmax_varactor_band{$band}_v = $&vvaractor"
  echo "vmax_cross_band{$band}_v = $&vcross"
  echo "vmax_coupling_band{$band}_v = $&vcoupling"
  echo "vmax_buffer_band{$band}_v = $&vbuffer"
  echo "vmax_bank_switch_band{$band}_v = $&vbankswitch"
  echo "vmax_bank_band{$band}_v = $&vbank"
  echo "vmax_v = $&vswitch"
  echo "vmax_v = $&vvaractor"
  echo "vmax_v = $&vcross"
  echo "vmax_v = $&vcoupling"
  echo "vmax_v = $&vbuffer"
  echo "vmax_v = $&vbankswitch"
  echo "vmax_v = $&vbank"
end
.endc
.end
