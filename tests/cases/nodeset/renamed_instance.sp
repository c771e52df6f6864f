stand-in bench that seeds through an instance the cell does not have
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.nodeset v(vout)=1.2 v(xldo.xdiv.a1)=0.9
.end
