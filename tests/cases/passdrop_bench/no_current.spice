* stand-in of the pass array that carries no current at any gate level
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 0
.ends
