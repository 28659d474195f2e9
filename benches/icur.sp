qvco icur search: lowest ICUR code of each band that meets swing, tank amplitude and start-up with margin

.include circuit/qvco.spice
.include benches/loads/div2_load.spice
.option method=trap reltol=1e-4

* chain 0 runs BAND 0 to 7, chain 1 BAND 8 to 15, each row of the search names its chain
.param chain=0
.param band0=0 band1=0 band2=0 band3=0 var0=0 var1=0 var2=1 icur0=0 icur1=0 icur2=0
.param vtune_v=0.6 en_start=0 ten=2n
.include benches/fixture.spice
vchainlevel chainlevel 0 {chain}

* tank noise seed of the startup bench's density, 2 uA rms held for 20 ps, because the
* startup bench's 5 ps steps triple the run time of a search
inoisei xdut.ip0 xdut.in0 dc 0 trrandom(2 20p 0 2u)
inoiseq xdut.qp0 xdut.qn0 dc 0 trrandom(2 20p 0 2u)

.control
set wr_singlescale

* margins over the swing row (0.5 V) and the start-up row (30 ns), and the tank amplitude
* budget of 0.5 V differential peak in every band
let swing_min = 0.6
let startup_max = 24
let tank_min = 0.5

op
let chainnumber = v(chainlevel)
if chainnumber eq 0
  set bands = ( 0 1 2 3 4 5 6 7 )
  set code = 1
else
  set bands = ( 8 9 10 11 12 13 14 15 )
  set code = 4
end

* the code needed rises toward BAND 15, because the tank's parallel resistance falls with
* frequency, so each band starts from its lower neighbour's code and only the first band of a
* chain is searched both ways. the state is kept in shell variables, because every run opens
* a new plot.
set lowest = 8
set highest_fail = -1
set first = 1

foreach band $bands
  if $first eq 0
    let bound = $lowest - 1
    set highest_fail = "$&bound"
    set code = $lowest
    set lowest = 8
  end
  set first = 0

  let bandcode = $band
  let bit = bandcode - 2*floor(bandcode/2)
  alterparam band0 = $&bit
  let bit = floor(bandcode/2) - 2*floor(bandcode/4)
  alterparam band1 = $&bit
  let bit = floor(bandcode/4) - 2*floor(bandcode/8)
  alterparam band2 = $&bit
  let bit = floor(bandcode/8)
  alterparam band3 = $&bit

  set searching = 1
  if $code lt 0
    set searching = 0
  end
  if $code gt 7
    set searching = 0
  end
  while $searching eq 1
    let bits = $code
    let bit = bits - 2*floor(bits/2)
    alterparam icur0 = $&bit
    let bit = floor(bits/2) - 2*floor(bits/4)
    alterparam icur1 = $&bit
    let bit = floor(bits/4)
    alterparam icur2 = $&bit
    reset
    save v(ip) v(in) v(qp) v(qn) v(xdut.ip0) v(xdut.in0)
    tran 10p 36n

    * final amplitude over the last 4 ns, then the first time the envelope reaches 90 % of it
    let outi = v(ip) - v(in)
    let outq = v(qp) - v(qn)
    let tanki = v(xdut.ip0) - v(xdut.in0)
    meas tran final_i pp outi from=32n to=36n
    meas tran final_q pp outq from=32n to=36n
    meas tran tank pp tanki from=32n to=36n
    let level = 0.45*final_i
    let envelope = abs(outi)
    * a run that never starts leaves reached at 1 s and fails
    let reached = 1
    meas tran reached when envelope=level rise=1 from=2.025n
    let startup = (reached - 2.025n)*1e9
    let swing = final_i lt final_q ? final_i : final_q
    let tank_peak = tank/2
    let pass = (swing ge swing_min) * (startup le startup_max) * (tank_peak ge tank_min)
    echo "band $band icur $code: swing $&swing V, tank peak $&tank_peak V, start-up $&startup ns, pass $&pass"

    if pass eq 1
      set lowest = $code
      set chosen_swing = "$&swing"
      set chosen_tank = "$&tank_peak"
      set chosen_startup = "$&startup"
      let next = $code - 1
      if next le $highest_fail
        set searching = 0
      end
      if next lt 0
        set searching = 0
      end
      set code = "$&next"
    else
      set highest_fail = $code
      let next = $code + 1
      if next ge $lowest
        set searching = 0
      end
      if next gt 7
        set searching = 0
      end
      set code = "$&next"
    end
  end
  echo "icur_band{$band} = $lowest"
  if $lowest lt 8
    echo "swing_band{$band}_v = $chosen_swing"
    echo "tank_peak_band{$band}_v = $chosen_tank"
    echo "startup_band{$band}_ns = $chosen_startup"
  end
end
.endc
.end
