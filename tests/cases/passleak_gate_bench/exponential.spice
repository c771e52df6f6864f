* stand-in of the pass array: 2 uA with the gate on VIN, growing e-fold for every
* 10 mV that the gate sits under VIN
.subckt pass_array_f7_n36_s6 s d g
bchannel s d i = 2u * exp(v(s, g) / 10m)
.ends
