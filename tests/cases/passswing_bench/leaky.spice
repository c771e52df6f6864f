* stand-in of the pass array that still carries 0.2 mA with the gate on VIN
.subckt pass_array_f7_n36_s6 s d g
cgate s g 10p
bchannel s d i = 0.2m + 10m * max(v(s, g) - 0.4, 0)
.ends
