divider references: ratio error, total resistance and resistance per square
* TOP is held at 1.2 V and BOT at ground, with MID unloaded. The ratio error
* is signed, MID / TOP against the lower arm's share of the units (8 of 16 in
* divider_w0p69_1to1, 4 of 6 in divider_w0p35_1to2), so its sigma over
* mismatch samples is that of the ratio itself. The squares are the drawn
* bodies of divider_w0p69_1to1 (16 units of 23.78 um by 0.69 um), so ohm_sq
* holds the heads and the wiring as well.
xdut top mid bot b divider_w0p69_1to1
xsmall top_small mid_small bot b divider_w0p35_1to2
vtop top 0 dc 1.2
vtop_small top_small 0 dc 1.2
vbot bot 0 dc 0
vb b 0 dc 0
.control
let share = 8 / 16
let share_small = 4 / 6
let squares = 16 * 23.78 / 0.69
op
let current = -i(vtop)
let current_small = -i(vtop_small)
let mid_v = v(mid)
let mid_small_v = v(mid_small)
echo "mid_v = $&mid_v"
echo "mid_small_v = $&mid_small_v"

* a divider that carries no current or whose MID lies within 1 % of TOP or
* BOT is open or shorted, and prints no figure, so the rows that read it fail
if current <= 0 or mid_v < 0.012 or mid_v > 1.188
  echo "note: divider_w0p69_1to1 is open or its MID lies outside TOP and BOT"
else
  let ratio_error_pct = (mid_v / 1.2 / share - 1) * 100
  let total_kohm = 1.2 / current / 1000
  let ohm_sq = 1.2 / current / squares
  echo "ratio_error_pct = $&ratio_error_pct"
  echo "total_kohm = $&total_kohm"
  echo "ohm_sq = $&ohm_sq"
end
if current_small <= 0 or mid_small_v < 0.012 or mid_small_v > 1.188
  echo "note: divider_w0p35_1to2 is open or its MID lies outside TOP and BOT"
else
  let small_error_pct = (mid_small_v / 1.2 / share_small - 1) * 100
  let small_total_kohm = 1.2 / current_small / 1000
  echo "small_error_pct = $&small_error_pct"
  echo "small_total_kohm = $&small_total_kohm"
end
.endc
.end
