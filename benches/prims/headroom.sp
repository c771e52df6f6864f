gate-source voltages of the first LDO candidate's devices at their currents
* bare kit devices, each diode-connected and fed by an ideal current; the
* headroom budget stacks these levels at ss, 1.4 V and -40 C
vdd vdd 0 {vdd}

* native input pair at 0.375 uA a side and a 0.6 V common mode, its drains fed
* through a meter so that an open pair prints no drop
vdrain vdd pd 0
xpair pd pd cm cm tail 0 pair_nvt_w8_l0p9_abba
vcm cm 0 0.6
itail tail 0 0.75u

* sense device, pfet_01v8_lvt 16 um / 0.35 um in a well of its own on VSNS. Its
* gate sits 0.5 V above its drain, which keeps it in saturation, where its short
* channel lowers the threshold well below what a diode connection shows.
vsns sns 0 1.2
isense ps 0 2.5u
vshift gs ps 0.5
xsense ps gs sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
* the same device with its body on VIN instead
isensevin pv 0 2.5u
vshiftvin gv pv 0.5
xsensevin pv gv sns vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
* at 0.385 uA, MC's current while the shunt holds VOUT at zero load
isenseshunt psh 0 0.385u
vshiftshunt gsh psh 0.5
xsenseshunt psh gsh sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4
* at 31 nA, MC's current at zero load with the shunt off
isenseidle pid 0 31n
vshiftidle gid pid 0.5
xsenseidle pid gid sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

* the sense device's transconductance at 2 uA, for the inner loop's speed; it
* takes a unit AC current, so its drain voltage is 1 / (gm + gds)
isensegm pg 0 dc 2u ac 1
vshiftgm gg pg 0.5
xsensegm pg gg sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

* sense and comparator mirrors, nfet_01v8_lvt 1 um / 0.5 um at 2.5 uA
imirror vdd nm 2.5u
xmirror nm nm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1

* pull-up, comparator and shunt mirrors, pfet_01v8_lvt 1 um / 0.35 um at 2.5 uA
ipull pm 0 2.5u
xpull pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1

* error amplifier load, pfet_01v8_lvt 4 um / 1 um at 0.375 uA a side
iload pl 0 0.375u
xload pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

* bias follower from VREF, nfet_03v3_nvt 8 um / 0.9 um at 0.5 uA
ifollow fs 0 0.5u
xfollow vdd cm fs 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1

* bias follower's supply mirror, pfet_01v8_lvt 4 um / 1 um at 0.5 uA
ibias pb 0 0.5u
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

.control
op
let pair_current = i(vdrain)
let vsg_sense_mv = 1000 * (v(sns) - v(gs))
let vsg_sense_vin_mv = 1000 * (v(sns) - v(gv))
let vsg_sense_shunt_mv = 1000 * (v(sns) - v(gsh))
let vsg_sense_idle_mv = 1000 * (v(sns) - v(gid))
let vgs_mirror_mv = 1000 * v(nm)
let vsg_pull_mv = 1000 * (v(vdd) - v(pm))
let vsg_load_mv = 1000 * (v(vdd) - v(pl))
let vgs_follow_mv = 1000 * (0.6 - v(fs))
let vsg_bias_mv = 1000 * (v(vdd) - v(pb))
* an open pair would leave the tail near ground and read as a 600 mV drop
if pair_current < 0.7425u
  echo "note: the pair carries $&pair_current A of its 0.75 uA tail"
else
  let vgs_pair_mv = 1000 * (0.6 - v(tail))
  echo "vgs_pair_mv = $&vgs_pair_mv"
end
echo "vsg_sense_mv = $&vsg_sense_mv"
echo "vsg_sense_vin_mv = $&vsg_sense_vin_mv"
echo "vsg_sense_shunt_mv = $&vsg_sense_shunt_mv"
echo "vsg_sense_idle_mv = $&vsg_sense_idle_mv"
echo "vgs_mirror_mv = $&vgs_mirror_mv"
echo "vsg_pull_mv = $&vsg_pull_mv"
echo "vsg_load_mv = $&vsg_load_mv"
echo "vgs_follow_mv = $&vgs_follow_mv"
echo "vsg_bias_mv = $&vsg_bias_mv"
ac lin 1 1 1
let gm_sense_us = 1e6 / abs(v(pg))
echo "gm_sense_us = $&gm_sense_us"
.endc
.end
