pass_array with 5 um fingers, on-resistance in the triode region
xdut vin vout g pass_array_f5_n8_s2
vin vin 0 {vdd}
vout vout 0 {vdd - 0.2}
vg g 0 0.05
.control
op
let ron = 0.2 / i(vout)
let ron_ohm_um = ron * 40
echo "ron_ohm = $&ron"
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
