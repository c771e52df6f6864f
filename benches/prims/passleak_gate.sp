pass_array reference current into a regulated output with the gate just under VIN
* the zero-load gate level of the LDO sits at most 10 mV under VIN, and the
* pass current there, not the leakage at VIN, enters the quiescent budget
xdut vin vout g pass_array_f7_n36_s6
vin vin 0 {vdd}
vout vout 0 1.2
vunder vin g 0
.control
dc vunder 0 0.02 0.005
let id = i(vout) * 1e6
let leak_0_ua = id[0]
let leak_5_ua = id[1]
let leak_10_ua = id[2]
let leak_20_ua = id[4]
let leak_10_na_um = leak_10_ua * 1000 / 252
echo "leak_0_ua = $&leak_0_ua"
echo "leak_5_ua = $&leak_5_ua"
echo "leak_10_ua = $&leak_10_ua"
echo "leak_20_ua = $&leak_20_ua"
echo "leak_10_na_um = $&leak_10_na_um"
.endc
.end
