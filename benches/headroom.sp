qvco headroom: current bank source-drain voltage and core current in steady oscillation, BAND 15 at ICUR 0 and 7

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

.param band0=1 band1=1 band2=1 band3=1 var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=0
.param vtune_v=0.6 en_start=1 ten=0
.include benches/fixture.spice

.param finj=2.1e9 ainj=2m tkick=6n iq_sign=1
.include benches/kick.spice
.include benches/gate_preset.spice

.control
set wr_singlescale
foreach code 0 7
  if $code eq 7
    alterparam icur0 = 1
    alterparam icur1 = 1
    alterparam icur2 = 1
    reset
  end

  * a reset drops the device probes, so they are saved again for every run
  save v(vdd) v(xdut.xcore.vtopi) v(xdut.xcore.vtopq) v(xdut.ip0) i(vsup)
  save @n.xdut.xcore.xcorei.xb00.nsg13_lv_pmos[ids] @n.xdut.xcore.xcoreq.xb00.nsg13_lv_pmos[ids]
  save @n.xdut.xcore.xmir.nsg13_lv_pmos[ids]

  * steady oscillation only, after the gate preset has gone
  tran 10p 50n 38n

  let vsdi = v(vdd) - v(xdut.xcore.vtopi)
  let vsdq = v(vdd) - v(xdut.xcore.vtopq)
  meas tran vsdi_mean avg vsdi
  meas tran vsdq_mean avg vsdq
  meas tran vsdi_min min vsdi
  meas tran vsdq_min min vsdq
  meas tran uniti avg @n.xdut.xcore.xcorei.xb00.nsg13_lv_pmos[ids]
  meas tran unitq avg @n.xdut.xcore.xcoreq.xb00.nsg13_lv_pmos[ids]
  meas tran mirror avg @n.xdut.xcore.xmir.nsg13_lv_pmos[ids]
  meas tran tank pp v(xdut.ip0)
  meas tran supply avg i(vsup)

  let vsd_mean = vsdi_mean lt vsdq_mean ? vsdi_mean : vsdq_mean
  let vsd_min = vsdi_min lt vsdq_min ? vsdi_min : vsdq_min
  * a bank unit is three quarters of the mirror unit
  let units = 5 + $code
  let core = units*(uniti + unitq)/2*1e3
  let target = 0.75*units*mirror*1e3
  let error = 100*(core/target - 1)
  echo "bank_vsd_mean_icur{$code}_v = $&vsd_mean"
  echo "bank_vsd_min_icur{$code}_v = $&vsd_min"
  echo "core_icur{$code}_ma = $&core"
  echo "core_target_icur{$code}_ma = $&target"
  echo "core_error_icur{$code}_pct = $&error"
  echo "tank_vpp_icur{$code}_v = $&tank"
  let supply_ma = -supply*1e3
  echo "supply_icur{$code}_ma = $&supply_ma"
  set core{$code} = "$&core"
end

* the step from ICUR 0 to ICUR 7 against the 12/5 of the units
let step = $core7/$core0
let step_error_pct = 100*(step/2.4 - 1)
echo "core_step = $&step"
echo "step_error_pct = $&step_error_pct"
.endc
.end
