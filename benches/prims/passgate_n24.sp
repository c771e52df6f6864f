pass_array of 24 fingers of 7 um, gate capacitance on, at full load and off
* the gate source carries the 1 MHz test signal, far below the gate RC corner,
* and VIN and VOUT are ideal sources, so i(vg) carries the whole of Cgg
xdut vin vout g pass_array_f7_n24_s4
vin vin 0 {vdd}
vout vout 0 {vdd - 0.2}
vg g 0 dc 0.05 ac 1
.control
* on, as in the on-resistance bench
ac lin 1 1meg 1meg
let cg_on_pf = -imag(i(vg)) / (2 * pi * real(frequency)) * 1e12
echo "cg_on_pf = $&cg_on_pf"

* off, gate on VIN
alter vout dc 1.2
op
let supply = v(vin)
set gate_off = $&supply
alter vg dc = $gate_off
ac lin 1 1meg 1meg
let cg_off_pf = -imag(i(vg)) / (2 * pi * real(frequency)) * 1e12
echo "cg_off_pf = $&cg_off_pf"

* gate level for the cell's full load of 5 mA into VOUT at 1.2 V
dc vg 0 1.8 2m
let vgate = v(g)
let idrain = i(vout)
let count = mean(idrain ge 5m) * length(idrain)
let k = count - 1
if count < 1
  * no figure is printed, so a row that reads it fails
  echo "note: 5 mA is out of reach with the gate at 0 V"
else
  let vg_load = vgate[k] + (idrain[k] - 5m) * (vgate[k + 1] - vgate[k]) / (idrain[k] - idrain[k + 1])
  * set variables outlive the plot that each analysis replaces
  set gate_load = $&vg_load
  alter vg dc = $gate_load
  op
  let id_load_ma = i(vout) * 1000
  echo "vg_load_v = $gate_load"
  echo "id_load_ma = $&id_load_ma"
  ac lin 1 1meg 1meg
  let cg_load_pf = -imag(i(vg)) / (2 * pi * real(frequency)) * 1e12
  echo "cg_load_pf = $&cg_load_pf"
end
.endc
.end
