* stand-in of the pass array: a square-law channel of 1 mA/V2 over a 0.2 V
* threshold, 20 kohm from source to drain and 0.3 pF from gate to source
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 1m * max(v(s, g) - 0.2, 0) ^ 2
rout s d 20k
cgate g s 0.3p
.ends
