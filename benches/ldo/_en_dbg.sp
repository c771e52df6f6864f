enable start-up of the LDO into 100 pF and {rload}
.param rload = 1g
xldo vin 0 vout vout vref en ldo
vin vin 0 {vdd}
vref vref 0 0.6
cload vout 0 100p
rload vout 0 {rload}

* EN low for 1 us with VOUT discharged, then up in 1 ns
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
.ic v(vout) = 0

.control
save v(vout) v(xldo.gate) v(xldo.vc) v(xldo.nd) v(xldo.sre) v(xldo.clamp)
* the run ends just past 20 us after the edge, so a measure at 21 us is inside it
tran 1n 21.1u 0 10n
meas tran vo2 find v(vout) at=2u
meas tran g2 find v(xldo.gate) at=2u
meas tran vc2 find v(xldo.vc) at=2u
meas tran cl2 find v(xldo.clamp) at=2u
meas tran y2 find v(xldo.sre) at=2u
meas tran vo2p5 find v(vout) at=2.5u
meas tran g2p5 find v(xldo.gate) at=2.5u
meas tran vc2p5 find v(xldo.vc) at=2.5u
meas tran cl2p5 find v(xldo.clamp) at=2.5u
meas tran y2p5 find v(xldo.sre) at=2.5u
meas tran vo3 find v(vout) at=3u
meas tran g3 find v(xldo.gate) at=3u
meas tran vc3 find v(xldo.vc) at=3u
meas tran cl3 find v(xldo.clamp) at=3u
meas tran y3 find v(xldo.sre) at=3u
meas tran vo3p5 find v(vout) at=3.5u
meas tran g3p5 find v(xldo.gate) at=3.5u
meas tran vc3p5 find v(xldo.vc) at=3.5u
meas tran cl3p5 find v(xldo.clamp) at=3.5u
meas tran y3p5 find v(xldo.sre) at=3.5u
meas tran vo4 find v(vout) at=4u
meas tran g4 find v(xldo.gate) at=4u
meas tran vc4 find v(xldo.vc) at=4u
meas tran cl4 find v(xldo.clamp) at=4u
meas tran y4 find v(xldo.sre) at=4u
meas tran vo5 find v(vout) at=5u
meas tran g5 find v(xldo.gate) at=5u
meas tran vc5 find v(xldo.vc) at=5u
meas tran cl5 find v(xldo.clamp) at=5u
meas tran y5 find v(xldo.sre) at=5u
meas tran vo6 find v(vout) at=6u
meas tran g6 find v(xldo.gate) at=6u
meas tran vc6 find v(xldo.vc) at=6u
meas tran cl6 find v(xldo.clamp) at=6u
meas tran y6 find v(xldo.sre) at=6u
meas tran vo7 find v(vout) at=7u
meas tran g7 find v(xldo.gate) at=7u
meas tran vc7 find v(xldo.vc) at=7u
meas tran cl7 find v(xldo.clamp) at=7u
meas tran y7 find v(xldo.sre) at=7u
meas tran vo8 find v(vout) at=8u
meas tran g8 find v(xldo.gate) at=8u
meas tran vc8 find v(xldo.vc) at=8u
meas tran cl8 find v(xldo.clamp) at=8u
meas tran y8 find v(xldo.sre) at=8u
meas tran vo9 find v(vout) at=9u
meas tran g9 find v(xldo.gate) at=9u
meas tran vc9 find v(xldo.vc) at=9u
meas tran cl9 find v(xldo.clamp) at=9u
meas tran y9 find v(xldo.sre) at=9u
meas tran vo10 find v(vout) at=10u
meas tran g10 find v(xldo.gate) at=10u
meas tran vc10 find v(xldo.vc) at=10u
meas tran cl10 find v(xldo.clamp) at=10u
meas tran y10 find v(xldo.sre) at=10u
meas tran vo12 find v(vout) at=12u
meas tran g12 find v(xldo.gate) at=12u
meas tran vc12 find v(xldo.vc) at=12u
meas tran cl12 find v(xldo.clamp) at=12u
meas tran y12 find v(xldo.sre) at=12u
meas tran vo14 find v(vout) at=14u
meas tran g14 find v(xldo.gate) at=14u
meas tran vc14 find v(xldo.vc) at=14u
meas tran cl14 find v(xldo.clamp) at=14u
meas tran y14 find v(xldo.sre) at=14u
meas tran vo16 find v(vout) at=16u
meas tran g16 find v(xldo.gate) at=16u
meas tran vc16 find v(xldo.vc) at=16u
meas tran cl16 find v(xldo.clamp) at=16u
meas tran y16 find v(xldo.sre) at=16u
meas tran vo18 find v(vout) at=18u
meas tran g18 find v(xldo.gate) at=18u
meas tran vc18 find v(xldo.vc) at=18u
meas tran cl18 find v(xldo.clamp) at=18u
meas tran y18 find v(xldo.sre) at=18u
meas tran vo20 find v(vout) at=20u
meas tran g20 find v(xldo.gate) at=20u
meas tran vc20 find v(xldo.vc) at=20u
meas tran cl20 find v(xldo.clamp) at=20u
meas tran y20 find v(xldo.sre) at=20u


* A final value more than 18 mV from 1.2 V moves the final-value measure past
* the end of the run, so that it fails and settle_us is never printed.
meas tran end_value find v(vout) at=21u
let final_error_mv = abs(end_value - 1.2) * 1000
let final_at = 21u
if final_error_mv gt 18
  echo "note: VOUT at 20 us is $&final_error_mv mV from 1.2 V"
  let final_at = 22u
end
meas tran vfinal find v(vout) at=$&final_at

if final_error_mv gt 18
  echo "note: settle_us is left out"
else
  * last sample outside 1% of the final value between the edge and 21 us
  let vo = v(vout)
  let deviation = abs(vo - vfinal)
  let band = 0.01 * abs(vfinal)
  let index = vector(length(vo))
  let last = vecmax(index * (deviation gt band) * (time gt 1u) * (time le 21u))
  let edge = vecmax(index * (time le 1u))
  if deviation[edge] le band
    echo "note: VOUT was already within 1% of its final value when EN rose"
  else
    let x = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    let settle_us = (time[last] + x * (time[last + 1] - time[last]) - 1u) * 1e6
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
