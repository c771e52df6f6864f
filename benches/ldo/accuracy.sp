LDO output accuracy at 0 and 5 mA with EN high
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
* the load swept up from zero, for the same reason
dc iload 0 5m 0.25m
let last = length(v(vout)) - 1
let error_0 = abs(v(vout)[0] - 1.2)
let error_5m = abs(v(vout)[last] - 1.2)
let error_mv = 1000 * error_5m
if error_0 > error_5m
  let error_mv = 1000 * error_0
end
print error_mv
.endc
.end
