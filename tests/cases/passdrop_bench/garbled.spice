* stand-in of the pass array whose channel expression is cut short
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 0.05 * v(s, d) * max(v(s, g) -
.ends
