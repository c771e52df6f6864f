* stand-in of the pass array whose channel expression is cut short
.subckt pass_array_f7_n36_s6 s d g
cgate s g 10p
bchannel s d i = 1m * max(v(s, g) - 0.3, 0) +
.ends
