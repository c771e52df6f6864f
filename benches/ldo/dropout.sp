LDO dropout with VIN swept down from 1.8 V at 5 mA and 2.5 mA
* EN follows VIN. A load whose VOUT is already 1% below its value at 1.8 V
* when VIN reaches the rail's floor {vdd} prints no dropout figure. The sweep
* ends at 1.2 V, under every floor, because further into dropout the solver
* loses its way as the amplifier and the gate drive sit on their rails.
vin vin 0 {vdd}
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
cload vout 0 100p
iload vout 0 5m
vfloor floor 0 {vdd}

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
foreach load 5m 2.5m
  alter iload dc = $load
  dc vin 1.8 1.2 -5m
  let vo = v(vout)
  let vi = v(vin)
  let gate = v(xldo.gate)
  let floor_v = v(floor)[0]
  let points = length(vo)
  let level = 0.99 * vo[0]

  * first point below the level, going down from 1.8 V
  let k = 0
  while k < points
    if vo[k] < level
      break
    end
    let k = k + 1
  end

  if vo[0] <= 0
    echo "note: VOUT is not above ground at VIN = 1.8 V and $load"
  else
    if k = points
      echo "note: VOUT never falls 1% below its regulated value at $load"
    else
      let j = k - 1
      let frac = (vo[j] - level) / (vo[j] - vo[k])
      let vin_do = vi[j] + frac * (vi[k] - vi[j])
      if vin_do > floor_v
        echo "note: VOUT is more than 1% low at the rail's floor with $load"
      else
        let vdo = vin_do - level
        set vdo_{$load} = $&vdo

        * the pass gate from 1.8 V down to the dropout point
        let gate_do = gate[j] + frac * (gate[k] - gate[j])
        let gate_min = vecmin(gate[0,j])
        if gate_do < gate_min
          let gate_min = gate_do
        end
        set gate_min_{$load} = $&gate_min
      end
    end
  end
end

if $?vdo_5m
  let vdo_mv = 1000 * $vdo_5m
  let ron_ohm = $vdo_5m / 5m
  print vdo_mv
  print ron_ohm
  if $?gate_min_5m
    let gate_min_mv = 1000 * $gate_min_5m
    print gate_min_mv
  else
    echo "note: the pass gate could not be read"
  end
end
if $?vdo_2.5m
  let vdo_2m5_mv = 1000 * $vdo_2.5m
  print vdo_2m5_mv
end
if $?vdo_5m and $?vdo_2.5m
  let ron_predict_pct = 100 * (ron_ohm * 2.5m - $vdo_2.5m) / $vdo_2.5m
  print ron_predict_pct
end
.endc
.end
