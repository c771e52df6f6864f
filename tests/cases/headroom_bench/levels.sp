kit devices of the headroom bench held at the levels that the bench printed
vdd vdd 0 {vdd}
vcm cm 0 0.6
vsns sns 0 1.2

* the sense device is held in saturation, with its drain 0.5 V under its gate
vsense gs 0 {1.2 - vsg_sense_mv / 1000}
vsensed ps 0 {0.7 - vsg_sense_mv / 1000}
xsense ps gs sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

vsensevin gv 0 {1.2 - vsg_sense_vin_mv / 1000}
vsensevind pv 0 {0.7 - vsg_sense_vin_mv / 1000}
xsensevin pv gv sns vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

vsenseshunt gsh 0 {1.2 - vsg_sense_shunt_mv / 1000}
vsenseshuntd psh 0 {0.7 - vsg_sense_shunt_mv / 1000}
xsenseshunt psh gsh sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

vsenseidle gid 0 {1.2 - vsg_sense_idle_mv / 1000}
vsenseidled pid 0 {0.7 - vsg_sense_idle_mv / 1000}
xsenseidle pid gid sns sns sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

vmirror nm 0 {vgs_mirror_mv / 1000}
xmirror nm nm 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1

vpull pm 0 {vdd - vsg_pull_mv / 1000}
xpull pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1

vload pl 0 {vdd - vsg_load_mv / 1000}
xload pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

vfollow fs 0 {0.6 - vgs_follow_mv / 1000}
xfollow vdd cm fs 0 sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=1

vbias pb 0 {vdd - vsg_bias_mv / 1000}
xbias pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1

* the sense device stepped 0.5 % either side of 2 uA, with tolerances tight enough
* that the step is not lost in the current-fed node's convergence
.options reltol=1e-7 abstol=1e-15 vntol=1e-9
vsnsgm snsgm 0 1.2
isensegm pg 0 2u
vshiftgm gg pg 0.5
xsensegm pg gg snsgm snsgm sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4

.control
op
* each current is positive in the sense that the bench drives it
let sense_ua = i(vsensed) * 1e6
let sense_vin_ua = i(vsensevind) * 1e6
let sense_shunt_ua = i(vsenseshuntd) * 1e6
let sense_idle_ua = i(vsenseidled) * 1e6
let mirror_ua = -i(vmirror) * 1e6
let pull_ua = i(vpull) * 1e6
let load_ua = i(vload) * 1e6
let follow_ua = i(vfollow) * 1e6
let bias_ua = i(vbias) * 1e6
echo "sense_ua = $&sense_ua"
echo "sense_vin_ua = $&sense_vin_ua"
echo "sense_shunt_ua = $&sense_shunt_ua"
echo "sense_idle_ua = $&sense_idle_ua"
echo "mirror_ua = $&mirror_ua"
echo "pull_ua = $&pull_ua"
echo "load_ua = $&load_ua"
echo "follow_ua = $&follow_ua"
echo "bias_ua = $&bias_ua"
dc isensegm 1.99u 2.01u 0.02u
let gm_dc_us = 0.02 / (v(pg)[0] - v(pg)[1])
echo "gm_dc_us = $&gm_dc_us"
.endc
.end
