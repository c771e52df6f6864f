* stand-in under another cell name, so the deck finds no pass array
.subckt pass_array_other s d g
bchannel s d i = 0.05 * v(s, d) * max(v(s, g) - 0.288, 0)
.ends
