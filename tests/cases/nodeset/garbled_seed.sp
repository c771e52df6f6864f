stand-in bench with a seed that has no value
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.nodeset v(vout)= v(xldo.mid)=0.6
.end
