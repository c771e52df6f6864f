LDO quiescent current and efficiency with EN high
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
xldo vin 0 vout vout vref en ldo
cload vout 0 100p
iload vout 0 0

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
* zero load
op
let iq_ua = 1e6 * (-i(vin) + abs(i(vref)))
let gate_gap_mv = 1000 * (v(vin) - v(xldo.gate))
print iq_ua
print gate_gap_mv

* output power over input power, VREF's share included, with the load swept
* up from zero for the same reason
dc iload 0 5m 50u
let input = -i(vin) * v(vin) + abs(i(vref)) * v(vref)
* sweep points at 100 uA and 5 mA
foreach point 2 100
  let load = 50u * $point
  if input[$point] > 0
    let efficiency = 100 * load * v(vout)[$point] / input[$point]
    set eff_{$point} = $&efficiency
  else
    echo "note: the cell draws no power at point $point"
  end
end
if $?eff_2
  let eff_100u_pct = $eff_2
  print eff_100u_pct
end
if $?eff_100
  let eff_5m_pct = $eff_100
  print eff_5m_pct
end
.endc
.end
