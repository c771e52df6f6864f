stand-in bench with an element the rule does not read
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
bload vout 0 i=1m
.nodeset v(vout)=1.2
.end
