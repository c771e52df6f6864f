pass_array of 24 fingers of 7 um in 4 segments, on-resistance in the triode region
xdut vin vout g pass_array_f7_n24_s4
vin vin 0 {vdd}
vout vout 0 {vdd - 0.2}
vg g 0 0.05
.control
op
let ron = 0.2 / i(vout)
let ron_ohm_um = ron * 168
echo "ron_ohm = $&ron"
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
