* stand-in of the pass array: a channel whose conductance is 50 mS for each volt of
* gate overdrive over a 0.288 V threshold
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 0.05 * v(s, d) * max(v(s, g) - 0.288, 0)
.ends
