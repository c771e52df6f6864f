pass_array reference off-state leakage into a regulated output
* gate pulled to VIN as the LDO does with EN low or at zero load, VOUT held at 1.2 V
xdut vin vout vin pass_array_f7_n36_s6
vin vin 0 {vdd}
vout vout 0 1.2
.control
op
let leak_ua = i(vout) * 1e6
let leak_na_um = i(vout) * 1e9 / 252
echo "leak_ua = $&leak_ua"
echo "leak_na_um = $&leak_na_um"
* the same device with VOUT held at ground by a discharge switch
alter vout dc 0
op
let leak_off_ua = i(vout) * 1e6
echo "leak_off_ua = $&leak_off_ua"
.endc
.end
