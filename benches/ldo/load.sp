load step of the LDO, 0.1 to 5 mA and back in 100 ns into 100 pF
xldo vin 0 vout vout vref en ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
cload vout 0 100p

* settled at 0.1 mA from the operating point, up at 5 us, down at 25.1 us
iload vout 0 pwl(0 0.1m 5u 0.1m 5.1u 5m 25.1u 5m 25.2u 0.1m 35u 0.1m)

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
* the 5 ns ceiling puts 20 steps on each edge
tran 1n 35u 0 5n

meas tran before_up find v(vout) at=5u
meas tran least min v(vout) from=5u to=25.1u
meas tran before_down find v(vout) at=25.1u
meas tran greatest max v(vout) from=25.1u to=35u
let undershoot_mv = (before_up - least) * 1000
let overshoot_mv = (greatest - before_down) * 1000

* Each step is judged from a regulated level: an output more than 18 mV
* from 1.2 V before an edge (row accuracy's bound) prints no figure for it.
let up_error_mv = abs(before_up - 1.2) * 1000
let down_error_mv = abs(before_down - 1.2) * 1000
if up_error_mv gt 18
  echo "note: VOUT before the rising step is $&up_error_mv mV from 1.2 V; undershoot_mv is left out"
else
  echo "undershoot_mv = $&undershoot_mv"
end
if down_error_mv gt 18
  echo "note: VOUT before the falling step is $&down_error_mv mV from 1.2 V; overshoot_mv is left out"
else
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
