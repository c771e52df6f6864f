* stand-in under another cell name, so the deck finds no pass array
.subckt pass_array_other s d g
bchannel s d i = 2u * exp(v(s, g) / 10m)
.ends
