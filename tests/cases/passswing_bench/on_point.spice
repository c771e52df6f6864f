* stand-in of the pass array with 10 pF of gate capacitance and a channel of 1 mS from a
* source-gate voltage of 0.3 V and 10 mS from 0.5 V, so the 0.1 mA and 5 mA levels fall
* on sweep points
.subckt pass_array_f7_n36_s6 s d g
cgate s g 10p
bchannel s d i = 1m * max(v(s, g) - 0.3, 0) + 9m * max(v(s, g) - 0.5, 0)
.ends
