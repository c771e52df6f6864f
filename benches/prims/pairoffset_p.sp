pfet_01v8 two-row pair, input offset at 10 uA a side
* ideal tail and drain sources; the offset is the differential gate voltage
* that balances the drain currents, from a 1 mV step about the balance
.param cm = 0.4
xdut d1 d2 g1 g2 s vdd pair_p_w16_l1_abba_baab
vdd vdd 0 {vdd}
vd1 d1 0 0
vd2 d2 0 0
vg1 g1 0 {cm}
vg2 g2 0 {cm}
itail vdd s 20u
.control
op
let unbalance = i(vd1) - i(vd2)
alter vg1 dc = 0.401
op
let stepped = i(vd1) - i(vd2)
let gm_diff = (stepped - unbalance) / 1e-3
let offset_mv = -1000 * unbalance / gm_diff
let gm_us = abs(gm_diff) * 1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
