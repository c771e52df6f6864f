* the three-stage stand-in with 0.715 pF on the second stage, whose pole at
* 1.4e8 rad/s leaves a margin of about 44 deg
.subckt ldo VIN VSS VOUT VSNS VREF EN
eref ref VSS VREF VSS 2
g1 n1 VSS VSNS ref 1m
r1 n1 VSS 10k
c1 n1 VSS 0.333333p
g2 n2 VSS n1 VSS 1m
r2 n2 VSS 10k
c2 n2 VSS 0.715p
g3 VOUT VSS n2 VSS 0.1m
rout VOUT VSS 200k
rsns VSNS VSS 200k
.ends
