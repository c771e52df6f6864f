loop gain of the LDO by Tian's probe between VOUT and VSNS
.param iload = 0
xldo vin 0 vout vsns vref en ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
cload vout 0 100p
iload vout 0 {iload}

* probe with VOUT on its driven side and VSNS on the loop's input side, its
* series source the only path between them
vprobe vout vsns dc 0 ac 0
iprobe 0 vout dc 0 ac 0

* The kit's poly resistor model turns its resistance negative some hundred
* volts across a unit, and a cold solve can land there with the divider's
* middle or inner nodes at hundreds of volts. The solve therefore starts
* near regulation, and a solve that fails steps the sources rather than
* gmin, because gmin stepping has settled on such a solution.
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a1)=0.9 v(xldo.xdivider.b1)=0.3
.option gminsteps=0

.control
op

* voltage injection, then current injection. The sweep runs far past the
* band that the schematic models, because on the schematic the loop's phase
* reaches -180 deg only above 10 GHz; gm_hz says where the gain margin was read.
alter vprobe ac = 1
ac dec 100 1 10t
let v1 = v(vout)
let i1 = i(vprobe)
set injected = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 1 10t
let v2 = v(vout)
let i2 = i(vprobe)
let v1 = {$injected}.v1
let i1 = {$injected}.i1

* Tian's loop gain, positive at low frequency for negative feedback
let tloop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let gain_db = db(tloop)
let phase = 180 / pi * cph(tloop)
let lf = log10(real(frequency))
let n = length(tloop)

* every crossing of unity gain and of -180 deg, keeping the least margins.
* The unwrapped phase can be whole turns off, because cph starts from the phase
* at 1 Hz taken in (-180, 180] and turns the wrong way where a lightly damped
* pair moves the phase by more than 180 deg between two points. Each phase
* margin is therefore brought into (-180, 180] before the least is kept, and
* the gain margin is read wherever the phase crosses an odd multiple of
* 180 deg. After cph two points lie at most 180 deg apart, so when their turn
* counts a and b differ, the level between them is 180 (a + b).
let pm_count = 0
let gm_count = 0
let pm_deg = 0
let ugf_hz = 0
let gm_db = 0
let gm_hz = 0
let k = 0
while k lt n - 1
  let a = gain_db[k]
  let b = gain_db[k + 1]
  if (a ge 0) ne (b ge 0)
    let x = a / (a - b)
    let margin = 180 + phase[k] + x * (phase[k + 1] - phase[k])
    let margin = margin - 360 * ceil((margin - 180) / 360)
    if pm_count eq 0 or margin lt pm_deg
      let pm_deg = margin
      let ugf_hz = 10 ^ (lf[k] + x * (lf[k + 1] - lf[k]))
    end
    let pm_count = pm_count + 1
  end
  let a = floor((phase[k] + 180) / 360)
  let b = floor((phase[k + 1] + 180) / 360)
  if a ne b
    let x = (phase[k] - 180 * (a + b)) / (phase[k] - phase[k + 1])
    let margin = -(gain_db[k] + x * (gain_db[k + 1] - gain_db[k]))
    if gm_count eq 0 or margin lt gm_db
      let gm_db = margin
      let gm_hz = 10 ^ (lf[k] + x * (lf[k + 1] - lf[k]))
    end
    let gm_count = gm_count + 1
  end
  let k = k + 1
end

if pm_count eq 0
  echo "note: the loop gain never crosses 1 between 1 Hz and 10 THz"
else
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
end
if gm_count eq 0
  echo "note: the loop's phase never reaches -180 deg between 1 Hz and 10 THz"
else
  echo "gm_db = $&gm_db"
  echo "gm_hz = $&gm_hz"
end
.endc
.end
