stand-in bench whose seeds all exist in the built ldo
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
cload vout 0 100p
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(XLDO.xdivider.A1)=0.9 v(xldo.xdivider.b1)=0.3
.ic v(vout) = 0
.control
op
.endc
.end
