nfet_03v3_nvt one-row pair, input offset at 10 uA a side
* ideal tail and drain sources; the offset is the differential gate voltage
* that balances the drain currents, from 1 mV steps about the 0.6 V common
* mode that VREF sets for the LDO's input pair
.param cm = 0.6
xdut d1 d2 g1 g2 s 0 pair_nvt_w8_l0p9_abba
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vg1 g1 0 {cm}
vg2 g2 0 {cm}
itail s 0 20u
.control
dc vg1 0.599 0.601 1m
let unbalance = i(vd1) - i(vd2)
let gm_diff = (unbalance[2] - unbalance[0]) / 2e-3
let offset_mv = -1000 * unbalance[1] / gm_diff
let gm_us = abs(gm_diff) * 1e6
let vgs_mv = 1000 * (0.6 - v(s)[1])
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
echo "vgs_mv = $&vgs_mv"
.endc
.end
