* the three-stage stand-in with each inner stage's 10 kohm raised to 1 Gohm and
* a branch of 10 kohm and 10 uF added, a pole near 1e-4 rad/s and a zero at
* 10 rad/s, and a fourth, non-inverting stage into 1 kohm across 1 mF, a pole at
* 1 rad/s. The loop's phase is about -197 deg at 1 Hz, so cph starts a turn
* high, and the two zeros lift it back through -180 deg near 1.4 Hz, where the
* loop gain is about 48 dB. The loop is conditionally stable, and that crossing
* has its least gain margin.
.subckt ldo VIN VSS VOUT VSNS VREF EN
eref ref VSS VREF VSS 2
g1 n1 VSS VSNS ref 1m
r1 n1 VSS 1g
c1 n1 VSS 0.333333p
r1zero n1 zero1 10k
c1zero zero1 VSS 10u
g2 n2 VSS n1 VSS 1m
r2 n2 VSS 1g
c2 n2 VSS 0.1p
r2zero n2 zero2 10k
c2zero zero2 VSS 10u
g4 VSS n4 n2 VSS 1m
r4 n4 VSS 1k
c4 n4 VSS 1m
g3 VOUT VSS n4 VSS 0.1m
rout VOUT VSS 200k
rsns VSNS VSS 200k
.ends
