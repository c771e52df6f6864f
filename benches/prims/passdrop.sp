pass_array reference at the LDO's dropout point
* VOUT is 1% under 1.2 V and VIN 200 mV above it; the drain sits the top-level
* wiring allowance rtop above VOUT, so the array itself sees the rest of the drop.
* Every corner's supply lies above the dropout point, which holds VIN at 1.388 V.
.param vin_do = {min(vdd, 1.388)}
.param vout_do = 1.188
.param rtop = 1
.param iload = 5m
xdut vin vd g pass_array_f7_n36_s6
vin vin 0 {vin_do}
vd vd 0 {vout_do + iload * rtop}
vg g 0 0.1
* a second copy carries the full load, for the reference's own drop at 5 mA
xload vin vl g pass_array_f7_n36_s6
iload vl 0 {iload}
.control
* gate at 0.05 V and at the driver's greatest low level, 0.1 V
dc vg 0.05 0.1 0.05
let id = i(vd)
let drop_mv = 1000 * (v(vin)[1] - v(vd)[1])
echo "drop_mv = $&drop_mv"
if id[0] <= 0 or id[1] <= 0
  echo "note: the array carries no current at the dropout point"
else
  let wmin_um = 252 * 5e-3 / id[1]
  let wmin_50_um = 252 * 5e-3 / id[0]
  let ron_ohm_um = 252 * (drop_mv / 1000) / id[1]
  echo "wmin_um = $&wmin_um"
  echo "wmin_50_um = $&wmin_50_um"
  echo "ron_ohm_um = $&ron_ohm_um"
end
* a copy that cannot carry 5 mA pulls its drain below ground
if v(vl)[0] <= 0 or v(vl)[1] <= 0
  echo "note: the loaded copy cannot carry 5 mA from 1.388 V"
else
  let drop_5m_mv = 1000 * (v(vin)[1] - v(vl)[1])
  let drop_5m_50_mv = 1000 * (v(vin)[0] - v(vl)[0])
  echo "drop_5m_mv = $&drop_5m_mv"
  echo "drop_5m_50_mv = $&drop_5m_50_mv"
end
.endc
.end
