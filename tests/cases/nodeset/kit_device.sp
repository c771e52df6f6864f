stand-in bench that seeds a node inside a kit device
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.nodeset v(xldo.xdivider.xra1_s1.n1)=0.9
.end
