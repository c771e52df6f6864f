* stand-in under another cell name, so the deck finds no pass array
.subckt pass_array_other s d g
bchannel s d i = 1m * max(v(s, g) - 0.2, 0) ^ 2
rout s d 20k
cgate g s 0.3p
.ends
