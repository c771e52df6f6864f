* the three-stage stand-in with a fourth, non-inverting stage into 0.5 ohm in
* series with 0.5 mH, all across 1 kohm. The loop gain is 0.5 at low frequency,
* rises through 1 near 1.7e3 rad/s on the zero at 1e3 rad/s with its phase about
* 59 deg ahead (a margin of about -121 deg), and falls through 1 again near
* 1e8 rad/s with a margin of about 68 deg.
.subckt ldo VIN VSS VOUT VSNS VREF EN
eref ref VSS VREF VSS 2
g1 n1 VSS VSNS ref 1m
r1 n1 VSS 10k
c1 n1 VSS 0.333333p
g2 n2 VSS n1 VSS 1m
r2 n2 VSS 10k
c2 n2 VSS 0.1p
g4 VSS n4 n2 VSS 1m
r4 n4 coil 0.5
l4 coil VSS 0.5m
rshunt n4 VSS 1k
g3 VOUT VSS n4 VSS 0.1m
rout VOUT VSS 200k
rsns VSNS VSS 200k
.ends
