* stand-in of the pass array that carries 1.4 mA at most, with the gate at 0 V
.subckt pass_array_f7_n36_s6 s d g
cgate s g 10p
bchannel s d i = 1m * max(v(s, g) - 0.4, 0)
.ends
