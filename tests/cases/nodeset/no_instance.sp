stand-in bench that seeds inside an instance it does not place
vin vin 0 1.8
vref vref 0 0.6
xreg vin 0 vout vout vref vin ldo
.nodeset v(xldo.mid)=0.6
.end
