* stand-in of the pass array that carries at most 10 uA of channel
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 10u * tanh(max(v(s, g) - 0.2, 0))
rout s d 1g
cgate g s 0.3p
.ends
