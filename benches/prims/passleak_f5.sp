pass_array with 5 um fingers, off-state leakage into a regulated output
* gate pulled to VIN as the LDO does with EN low or at zero load, VOUT held at 1.2 V
xdut vin vout vin pass_array_f5_n8_s2
vin vin 0 {vdd}
vout vout 0 1.2
.control
op
let leak_ua = i(vout) * 1e6
let leak_na_um = i(vout) * 1e9 / 40
echo "leak_ua = $&leak_ua"
echo "leak_na_um = $&leak_na_um"
.endc
.end
