* stand-in of the native pair: each side carries 5 uA for each volt of gate-source
* voltage over 0.21 V
.subckt pair_nvt_w8_l0p9_abba d1 d2 g1 g2 s b
bside1 d1 s i = 5u * max(v(g1, s) - 0.21, 0)
bside2 d2 s i = 5u * max(v(g2, s) - 0.21, 0)
.ends
