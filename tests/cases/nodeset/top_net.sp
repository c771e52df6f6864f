stand-in bench that seeds a net of its own that nothing connects
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.nodeset v(vsense)=1.2
.end
