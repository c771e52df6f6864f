stand-in bench that seeds an inner node of the divider the cell does not have
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.nodeset v(vout)=1.2 v(xldo.mid)=0.6 v(xldo.xdivider.a2)=0.9
.end
