pass_array reference on-resistance in the triode region
* source and body at vdd, drain 0.2 V below, gate at the driver's low level
.param wtot_um = 252
xdut vin vout g pass_array_f7_n36_s6
vin vin 0 {vdd}
vout vout 0 {vdd - 0.2}
vg g 0 0.05
.control
op
let ron = 0.2 / i(vout)
let ron_ohm_um = ron * 252
echo "ron_ohm = $&ron"
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
