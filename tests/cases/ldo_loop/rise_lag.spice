* the tank stage of resonance.spice on the three-stage stand-in, with an output
* stage of two transconductances from the tank's node: 50.05 uS behind a 1 kohm
* and 1 nF lowpass, and 50 uS inverted. They sum to 50 nS at low frequency,
* where the loop gain is 0.5, and to 1000 times that, inverted, above 1e6 rad/s.
* The loop gain rises through 1 near 1.7e3 rad/s on this right-half-plane zero
* with its phase behind (a margin of about 129 deg) and falls through 1 near
* 5e7 rad/s with a margin of about -102 deg, which the sweep reads a turn high.
.subckt ldo VIN VSS VOUT VSNS VREF EN
eref ref VSS VREF VSS 2
g1 n1 VSS VSNS ref 1m
r1 n1 VSS 10k
c1 n1 VSS 0.333333p
g2 n2 VSS n1 VSS 1m
r2 n2 VSS 10k
c2 n2 VSS 0.1p
g4 VSS n4 n2 VSS 1m
r4 n4 tank 1k
ctank tank VSS 1n
rtank tank coil 10m
ltank coil VSS 100m
e5 n5 VSS n4 VSS 1
r5 n5 lag 1k
c5 lag VSS 1n
g3 VOUT VSS lag VSS 50.05u
g5 VSS VOUT n5 VSS 50u
rout VOUT VSS 200k
rsns VSNS VSS 200k
.ends
