pass_array off with VOUT left floating on the feedback divider
* EN low with no discharge switch: the gate sits on VIN, VOUT carries only
* the 2 Mohm divider and the 100 pF load
xdut vin vout vin pass_array_f7_n36_s6
vin vin 0 {vdd}
rdiv vout 0 2meg
cload vout 0 100p
.control
op
let vout_off_mv = v(vout) * 1000
let ivin_ua = -i(vin) * 1e6
echo "vout_off_mv = $&vout_off_mv"
echo "ivin_ua = $&ivin_ua"
.endc
.end
