LDO ripple rejection from VIN at 100 kHz
* EN is held at the DC level of VIN and carries no ripple.
.param iload = 100u
vin vin 0 dc {vdd} ac 1
vref vref 0 0.6
ven en 0 {vdd}
xldo vin 0 vout vout vref en ldo
cload vout 0 100p
iload vout 0 {iload}

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
ac dec 10 10k 1meg
let ratio = abs(v(vout) / v(vin))
let f = real(frequency)

* the grid point at or below 100 kHz, and the one above it
let k = 0
while f[k + 1] <= 100k
  let k = k + 1
end
let m = k + 1

* rejection in dB, interpolated in log frequency
if ratio[k] > 0 and ratio[m] > 0
  let frac = log10(100k / f[k]) / log10(f[m] / f[k])
  let low = -20 * log10(ratio[k])
  let high = -20 * log10(ratio[m])
  let psrr_100k_db = low + frac * (high - low)
  print psrr_100k_db
else
  echo "note: no ripple reaches VOUT near 100 kHz"
end
.endc
.end
