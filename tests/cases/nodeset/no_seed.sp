stand-in bench that seeds nothing
vin vin 0 1.8
vref vref 0 0.6
xldo vin 0 vout vout vref vin ldo
.end
