* stand-in of the native pair that carries none of the tail current
.subckt pair_nvt_w8_l0p9_abba d1 d2 g1 g2 s b
rdrains d1 d2 1k
.ends
