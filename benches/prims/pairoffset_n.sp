nfet_01v8 one-row pair, input offset at 10 uA a side
* ideal tail and drain sources; the offset is the differential gate voltage
* that balances the drain currents, from a 1 mV step about the balance
.param cm = 0.7
xdut d1 d2 g1 g2 s 0 pair_n_w8_l1_abba
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vg1 g1 0 {cm}
vg2 g2 0 {cm}
itail s 0 20u
.control
op
let unbalance = i(vd1) - i(vd2)
alter vg1 dc = 0.701
op
let stepped = i(vd1) - i(vd2)
let gm_diff = (stepped - unbalance) / 1e-3
let offset_mv = -1000 * unbalance / gm_diff
let gm_us = abs(gm_diff) * 1e6
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
