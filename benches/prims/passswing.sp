pass_array reference gate swing and gate charge for a load step of 0.1 to 5 mA
* VOUT is held at 1.2 V, so the charge is that of the gate alone. The ramp
* moves the gate between the two load levels in the 100 ns of the load edge,
* and the peak current follows a 4.9 mA ramp at the light end, where gm is least
xdut vin vout g pass_array_f7_n36_s6
vin vin 0 {vdd}
vout vout 0 1.2
vg g 0 pwl(0 0 1n 0) ac 1
.control
* gate levels for 0.1 mA and 5 mA into VOUT
dc vg 0 1.8 1m
let vgate = v(g)
let idrain = i(vout)
let light = mean(idrain ge 0.1m) * length(idrain) - 1
let heavy = mean(idrain ge 5m) * length(idrain) - 1
let last = length(idrain) - 1
if heavy < 0 or light >= last
  echo "note: 5 mA is out of reach with the gate at 0 V, or 0.1 mA flows with the gate at 1.8 V"
else
  let vg_light = vgate[light] + (idrain[light] - 0.1m) * (vgate[light + 1] - vgate[light]) / (idrain[light] - idrain[light + 1])
  let vg_heavy = vgate[heavy] + (idrain[heavy] - 5m) * (vgate[heavy + 1] - vgate[heavy]) / (idrain[heavy] - idrain[heavy + 1])
  let swing_mv = 1000 * (vg_light - vg_heavy)
  set gate_light = $&vg_light
  set gate_heavy = $&vg_heavy
  echo "vg_light_v = $&vg_light"
  echo "vg_heavy_v = $&vg_heavy"
  echo "swing_mv = $&swing_mv"

  * at 0.1 mA the gate must move fastest, because gm is least there
  let gm_light = (idrain[light] - idrain[light + 1]) / (vgate[light + 1] - vgate[light])
  let gm_light_ms = gm_light * 1000
  echo "gm_light_ms = $&gm_light_ms"
  set gm_value = $&gm_light
  alter vg dc = $gate_light
  ac lin 1 1meg 1meg
  let cg_light = -imag(i(vg)) / (2 * pi * real(frequency))
  let cg_light_pf = cg_light * 1e12
  let islew_peak_ua = cg_light * 4.9e4 / $gm_value * 1e6
  echo "cg_light_pf = $&cg_light_pf"
  echo "islew_peak_ua = $&islew_peak_ua"

  * gate charge over the swing in 100 ns, and the current that carries it
  alter @vg[pwl] = [ 0 $gate_light 20n $gate_light 120n $gate_heavy 140n $gate_heavy ]
  tran 0.1n 140n
  let ig = i(vg)
  meas tran qg_c integ ig from=20n to=120n
  let qg_pc = qg_c * 1e12
  let islew_ua = qg_c / 100n * 1e6
  echo "qg_pc = $&qg_pc"
  echo "islew_ua = $&islew_ua"
end
.endc
.end
