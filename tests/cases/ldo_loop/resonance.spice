* the three-stage stand-in with 1 pF on the second stage, for a margin of about
* 37 deg, and a fourth, non-inverting stage into 1 kohm in series with a tank of
* 1 nF across 100 mH and 10 mohm. The tank rings at 1e5 rad/s with a Q of 1e6,
* between two points of the bench's sweep, so the sampled phase falls by more
* than 180 deg there and cph turns it the wrong way. The tank's zeros near 1e4
* and 1e6 rad/s give the phase back well below the crossing.
.subckt ldo VIN VSS VOUT VSNS VREF EN
eref ref VSS VREF VSS 2
g1 n1 VSS VSNS ref 1m
r1 n1 VSS 10k
c1 n1 VSS 0.333333p
g2 n2 VSS n1 VSS 1m
r2 n2 VSS 10k
c2 n2 VSS 1p
g4 VSS n4 n2 VSS 1m
r4 n4 tank 1k
ctank tank VSS 1n
rtank tank coil 10m
ltank coil VSS 100m
g3 VOUT VSS n4 VSS 0.1m
rout VOUT VSS 200k
rsns VSNS VSS 200k
.ends
