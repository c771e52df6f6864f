partial load steps of the LDO, 0.1 to 1 mA and to 2.5 mA and back in 100 ns into 100 pF
xldo vin 0 vout vout vref en ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
cload vout 0 100p

* settled at 0.1 mA from the operating point, then a window of 20 us for each
* edge: up to 1 mA at 5 us, down at 25 us, up to 2.5 mA at 45 us, down at 65 us
iload vout 0 pwl(0 0.1m 5u 0.1m 5.1u 1m 25u 1m 25.1u 0.1m 45u 0.1m 45.1u 2.5m 65u 2.5m 65.1u 0.1m 85u 0.1m)

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
* the 5 ns ceiling puts 20 steps on each edge
tran 1n 85u 0 5n

* levels before the edges, which fail past the end of the run
meas tran before_1m_up find v(vout) at=5u
meas tran before_1m_down find v(vout) at=25u
meas tran before_2m5_up find v(vout) at=45u
meas tran before_2m5_down find v(vout) at=65u

* ngspice reads a pp, min or max window past the end of the run as 0, or as
* the part that there is. A window is therefore measured only when the run
* reached its end, and a shorter run prints no figure for it.
let stop = time[length(time) - 1]
let stop_us = stop * 1e6

* Each step is judged from a regulated level: an output more than 18 mV
* from 1.2 V before an edge (row accuracy's bound) prints no step figure for
* that window. Its ripple is still printed.

* 0.1 to 1 mA
if stop lt 25u
  echo "note: the run ended at $&stop_us us, before the end of the step up to 1 mA; its figures are left out"
else
  meas tran least_1m min v(vout) from=5u to=25u
  meas tran pp_1m_up pp v(vout) from=24u to=25u
  let undershoot_1m_mv = (before_1m_up - least_1m) * 1000
  let error_mv = abs(before_1m_up - 1.2) * 1000
  if error_mv gt 18
    echo "note: VOUT before the step up to 1 mA is $&error_mv mV from 1.2 V; undershoot_1m_mv is left out"
  else
    echo "undershoot_1m_mv = $&undershoot_1m_mv"
  end
  let ripple_1m_up_mv = pp_1m_up * 1000
  echo "ripple_1m_up_mv = $&ripple_1m_up_mv"
end

* 1 to 0.1 mA
if stop lt 45u
  echo "note: the run ended at $&stop_us us, before the end of the step down from 1 mA; its figures are left out"
else
  meas tran greatest_1m max v(vout) from=25u to=45u
  meas tran pp_1m_down pp v(vout) from=44u to=45u
  let overshoot_1m_mv = (greatest_1m - before_1m_down) * 1000
  let error_mv = abs(before_1m_down - 1.2) * 1000
  if error_mv gt 18
    echo "note: VOUT before the step down from 1 mA is $&error_mv mV from 1.2 V; overshoot_1m_mv is left out"
  else
    echo "overshoot_1m_mv = $&overshoot_1m_mv"
  end
  let ripple_1m_down_mv = pp_1m_down * 1000
  echo "ripple_1m_down_mv = $&ripple_1m_down_mv"
end

* 0.1 to 2.5 mA
if stop lt 65u
  echo "note: the run ended at $&stop_us us, before the end of the step up to 2.5 mA; its figures are left out"
else
  meas tran least_2m5 min v(vout) from=45u to=65u
  meas tran pp_2m5_up pp v(vout) from=64u to=65u
  let undershoot_2m5_mv = (before_2m5_up - least_2m5) * 1000
  let error_mv = abs(before_2m5_up - 1.2) * 1000
  if error_mv gt 18
    echo "note: VOUT before the step up to 2.5 mA is $&error_mv mV from 1.2 V; undershoot_2m5_mv is left out"
  else
    echo "undershoot_2m5_mv = $&undershoot_2m5_mv"
  end
  let ripple_2m5_up_mv = pp_2m5_up * 1000
  echo "ripple_2m5_up_mv = $&ripple_2m5_up_mv"
end

* 2.5 to 0.1 mA
if stop lt 85u
  echo "note: the run ended at $&stop_us us, before the end of the step down from 2.5 mA; its figures and ripple_mv are left out"
else
  meas tran greatest_2m5 max v(vout) from=65u to=85u
  meas tran pp_2m5_down pp v(vout) from=84u to=85u
  let overshoot_2m5_mv = (greatest_2m5 - before_2m5_down) * 1000
  let error_mv = abs(before_2m5_down - 1.2) * 1000
  if error_mv gt 18
    echo "note: VOUT before the step down from 2.5 mA is $&error_mv mV from 1.2 V; overshoot_2m5_mv is left out"
  else
    echo "overshoot_2m5_mv = $&overshoot_2m5_mv"
  end
  let ripple_2m5_down_mv = pp_2m5_down * 1000
  echo "ripple_2m5_down_mv = $&ripple_2m5_down_mv"

  * greatest of the four
  let ripple_mv = max(max(ripple_1m_up_mv, ripple_1m_down_mv), max(ripple_2m5_up_mv, ripple_2m5_down_mv))
  echo "ripple_mv = $&ripple_mv"
end
.endc
.end
