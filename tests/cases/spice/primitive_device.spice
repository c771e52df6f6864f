.SUBCKT cell
+ VIN VOUT G 
mseg0 VOUT G VIN VIN pfet w=42 l=0.35
.ENDS
