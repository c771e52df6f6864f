inner loop of the first LDO candidate at one load, sense chain of kit devices
* The pass array carries iload into VOUT held at 1.2 V with G held at the level
* that gives it. MC carries 1/8 of the candidate's pull-down, and its chain of
* two mirrors (1:8 into G) is read by AC from VSNS to the current into G. The
* loop gain chain x gm_p / (s C_G) / (s 100p + g_out) is formed from these with
* an ideal damping zero at 0.4 w0; the outer amplifier is left out.
.param iload = 100u
* pull-down of 0.25 uA and 8 times the 1/36 replica above 0.83 uA, at most 20 uA
.param imc = {(0.25u + min(max(8 * (iload / 36 - 0.83u), 0), 19.75u)) / 8}
vload load 0 {iload}
vimc imc 0 {imc}

vin vin 0 {vdd}
xpass vin vout gp pass_array_f7_n36_s6
vout vout 0 1.2
vgp gp 0 dc 1.0 ac 0

* sense device, sense diode and the copies that load it
vsns sns 0 dc 1.2 ac 0
vc vc 0 0.9
xmc nd vc sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
xnd nd nd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
xn1 pd nd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
xn2 cmp nd 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
vcmp cmp 0 0.7

* p-channel diode, eight pull-up units into G and the shunt's copy
xpd pd pd vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
xpg g pd vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 m=8
xps sh pd vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
vsh sh 0 0.5
vg g 0 1.0

.control
op
let il = v(load)
let imc_set = v(imc)
let supply_level = v(vin)
* set variables outlive the plot that each analysis replaces
set il_v = $&il
set imc_v = $&imc_set
set supply = $&supply_level

* pass gate for iload, then VC for MC's current
dc vgp 0 $supply 0.5m
let ip = i(vout)
let n = mean(ip ge $il_v) * length(ip) - 1
if n < 0
  echo "note: the pass array cannot carry the load"
  quit
end
let gate = v(gp)[n]
set gate_v = $&gate
alter vgp dc = $gate_v
alter vg dc = $gate_v
dc vc 0 $supply 0.5m
let imcv = -i(vsns)
let m = length(imcv) - mean(imcv le $imc_v) * length(imcv)
if m lt 1 or m ge length(imcv)
  echo "note: MC cannot reach its current with VC between the rails"
  quit
end
let vcv = v(vc)[m]
set vc_v = $&vcv
alter vc dc = $vc_v
op
let mc_ua = -i(vsns) * 1e6
echo "mc_ua = $&mc_ua"

* pass transconductance and gate capacitance at 10 kHz
alter vgp ac = 1
ac dec 20 1e4 1e10
let gmp = abs(i(vout)[0])
let cg = abs(imag(i(vgp)[0])) / (2 * pi * real(frequency[0]))
set gmp_v = $&gmp
set cg_v = $&cg
alter vgp ac = 0

* output conductance of the pass array, with the divider's 1.2 Mohm
alter vout ac = 1
ac dec 20 1e4 1e10
let gout = abs(real(i(vout)[0])) + 1 / 1.2meg
set gout_v = $&gout
alter vout ac = 0

* the chain from VSNS to the current into G
alter vsns ac = 1
ac dec 20 1e4 1e10
let chain = i(vg)
let chain0 = abs(chain[0])
let w = 2 * pi * real(frequency)
let w0 = sqrt(chain0 * $gmp_v / ($cg_v * 100p))
let wz = 0.4 * w0
let lag = 180 / pi * (cph(chain) - cph(chain)[0])
let loop_mag = abs(chain) * $gmp_v / (w * $cg_v) / sqrt((w * 100p)^2 + $gout_v^2) * sqrt(1 + (w / wz)^2)
let loop_ph = -90 - 180 / pi * atan(w * 100p / $gout_v) + lag + 180 / pi * atan(w / wz)
let k = mean(loop_mag ge 1) * length(loop_mag) - 1
let pm_deg = 180 + loop_ph[k]
let j = mean(w le w0) * length(w) - 1
let lag_w0_deg = lag[j]
let err_mv = 4.9e4 / (100p * w0^2) * 1000
let gmp_ms = $gmp_v * 1000
let cg_pf = $cg_v * 1e12
let gout_us = $gout_v * 1e6
let chain_us = chain0 * 1e6
echo "gmp_ms = $&gmp_ms"
echo "cg_pf = $&cg_pf"
echo "gout_us = $&gout_us"
echo "chain_us = $&chain_us"
echo "w0_rad_s = $&w0"
echo "lag_w0_deg = $&lag_w0_deg"
echo "err_mv = $&err_mv"
echo "pm_deg = $&pm_deg"
.endc
.end
